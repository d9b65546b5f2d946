.subckt ladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 VSS

* SEGMENTS
* 14 x 5.7 kOhm, 10 uA from 0.8 V. Wide segments for matching, one geometry so
* the head resistance is common to all of them.
XR1 TAP1 VREFN VSS rppd w=2u l=43.5u b=0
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
XR14 VREFP TAP13 VSS rppd w=2u l=43.5u b=0

* TAP DECOUPLING
* 0.1 pF per tap matches the kickback on the x2 lines. At the trip point of a
* comparator its reference devices sit at the same gate voltages as its signal
* devices, so both sides are pulled alike when a tap (two comparator gates) carries
* 2/7 of the 0.35 pF on an x2 line (seven gates). With 1 pF the tap barely moved
* and the trip points followed the x2 kickback alone. Recovery through the ladder
* takes about 2 ns.
XC1 TAP1 VSS cap_cmim w=8.2u l=8.2u
XC2 TAP2 VSS cap_cmim w=8.2u l=8.2u
XC3 TAP3 VSS cap_cmim w=8.2u l=8.2u
XC4 TAP4 VSS cap_cmim w=8.2u l=8.2u
XC5 TAP5 VSS cap_cmim w=8.2u l=8.2u
XC6 TAP6 VSS cap_cmim w=8.2u l=8.2u
XC7 TAP7 VSS cap_cmim w=8.2u l=8.2u
XC8 TAP8 VSS cap_cmim w=8.2u l=8.2u
XC9 TAP9 VSS cap_cmim w=8.2u l=8.2u
XC10 TAP10 VSS cap_cmim w=8.2u l=8.2u
XC11 TAP11 VSS cap_cmim w=8.2u l=8.2u
XC12 TAP12 VSS cap_cmim w=8.2u l=8.2u
XC13 TAP13 VSS cap_cmim w=8.2u l=8.2u

* REFERENCE DECOUPLING
* 10 pF on each reference, where the DAC units of both integrators draw their charge
XCRP VREFP VSS cap_cmim w=81.7u l=81.7u
XCRN VREFN VSS cap_cmim w=81.7u l=81.7u
.ends ladder
