# PMOS load flicker dominated the in-band noise

With 24u/1u PMOS loads the in-band input noise of int1 came to 19 uV against 7 uV in the budget. At 1 kHz each load gave 135 nV/rtHz at the summing node against 41 nV/rtHz for each input device, because the kit's PMOS flicker is about three times the NMOS and the loads' gm is close to the input pair's.

The loads are now 48u/2u (96 um2, same W/L so the same Vsg and headroom), which brings the in-band term to 11 uV. A larger area (216 um2) helped further but loaded the sense node enough to slow the first-stage common-mode loop.
