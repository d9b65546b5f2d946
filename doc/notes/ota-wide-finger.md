# Single-finger PMOS of 80u carries almost no current

The first ota1 draft drew the second-stage PMOS as one finger of 80u. At the load's Vsg it carried 0.7 uA instead of about 60 uA, and the output sat at 0.33 V. The same width split into 8 fingers of 10u carried 74 uA, so the kit's model is only trusted up to about 10u per finger.

Every OTA device is now drawn with fingers of 10u or less, and the NMOS current sources use 2u fingers like the bias diode so that they mirror it exactly (24.7 uA tail and 60.9 uA per side at typical in the final design).
