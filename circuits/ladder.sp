.subckt ladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 VSS

* SEGMENTS
* 18 x 5.7 kOhm, 7.8 uA from 0.8 V. Wide segments for matching, one geometry so
* the head resistance is common to all of them. The taps sit on the inner 14, so the
* thresholds are 7/9 of the reference span, as x2 is (b2 = 7/9, quantizer gain 2).
XRN1 BOTN VREFN VSS rppd w=2u l=43.5u b=0
XRN2 TAP0 BOTN VSS rppd w=2u l=43.5u b=0
XR1 TAP1 TAP0 VSS rppd w=2u l=43.5u b=0
XR2 TAP2 TAP1 VSS rppd w=2u l=43.5u b=0
XR3 TAP3 TAP2 VSS rppd w=2u l=43.5u b=0
XR4 TAP4 TAP3 VSS rppd w=2u l=43.5u b=0
XR5 TAP5 TAP4 VSS rppd w=2u l=43.5u b=0
XR6 TAP6 TAP5 VSS rppd w=2u l=43.5u b=0
XR7 TAP7 TAP6 VSS rppd w=2u l=43.5u b=0
XR8 TAP8 TAP7 VSS rppd w=2u l=43.5u b=0
XR9 TAP9 TAP8 VSS rppd w=2u l=43.5u b=0
XR10 TAP10 TAP9 VSS rppd w=2u l=43.5u b=0
XR11 TAP11 TAP10 VSS rppd w=2u l=43.5u b=0
XR12 TAP12 TAP11 VSS rppd w=2u l=43.5u b=0
XR13 TAP13 TAP12 VSS rppd w=2u l=43.5u b=0
XR14 TAP14 TAP13 VSS rppd w=2u l=43.5u b=0
XRP2 TOPP TAP14 VSS rppd w=2u l=43.5u b=0
XRP1 VREFP TOPP VSS rppd w=2u l=43.5u b=0

* TAP DECOUPLING
* 0.129 pF per tap matches the kickback on the x2 lines. At the trip point of a
* comparator its reference devices sit at the same gate voltages as its signal
* devices, so both sides are pulled alike when a tap (two comparator gates) carries
* 2/7 of the 0.45 pF on an x2 line (seven gates). With 1 pF the tap barely moved
* and the trip points followed the x2 kickback alone. Recovery through the ladder
* takes about 2 ns. That balance was for comparators whose input pairs switched; the
* present ones have a static preamplifier, whose latch kick reaches x2 and the taps only
* through the preamplifier's gate-drain capacitance. The capacitors were kept, not re-sized.
XC1 TAP1 VSS cap_cmim w=9.26u l=9.26u
XC2 TAP2 VSS cap_cmim w=9.26u l=9.26u
XC3 TAP3 VSS cap_cmim w=9.26u l=9.26u
XC4 TAP4 VSS cap_cmim w=9.26u l=9.26u
XC5 TAP5 VSS cap_cmim w=9.26u l=9.26u
XC6 TAP6 VSS cap_cmim w=9.26u l=9.26u
XC7 TAP7 VSS cap_cmim w=9.26u l=9.26u
XC8 TAP8 VSS cap_cmim w=9.26u l=9.26u
XC9 TAP9 VSS cap_cmim w=9.26u l=9.26u
XC10 TAP10 VSS cap_cmim w=9.26u l=9.26u
XC11 TAP11 VSS cap_cmim w=9.26u l=9.26u
XC12 TAP12 VSS cap_cmim w=9.26u l=9.26u
XC13 TAP13 VSS cap_cmim w=9.26u l=9.26u

* REFERENCE DECOUPLING
* 10 pF on each reference, where the DAC units of both integrators draw their charge
XCRP VREFP VSS cap_cmim w=81.7u l=81.7u
XCRN VREFN VSS cap_cmim w=81.7u l=81.7u
.ends ladder
