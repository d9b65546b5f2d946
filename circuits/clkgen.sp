.subckt clkgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB PC VDDD VSS

* INPUT BUFFER
* small first stage on the 100 Ohm CLK line, second drives both NOR gates
XMNIB1 ckb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPIB1 ckb CLK VDDD VDDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMNIB2 ck ckb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPIB2 ck ckb VDDD VDDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* NON-OVERLAP LATCH
* Each NOR takes the other side's delayed phase, so a phase rises only after the
* opposite bottom-plate phase has fallen. Series PMOS at four times the NMOS width.
XMNNAa n1 ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNNAb n1 P2D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPNAa NAm ckb VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPNAb n1 P2D NAm VDDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNNBa n2 ck VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNNBb n2 P1D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPNBa NBm ck VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPNBb n2 P1D NBm VDDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PHASE 1 DRIVERS
* 3u/7.5u predrivers switch the 45 um driver gates in about 0.2 ns. The 9u/36u
* drivers work into 4u x 4.4u of rppd (about 290 Ohm) so the series resistor, not
* the transistor, sets most of the 1.5 pF edge: 1.0 ns at fast_cold, 2.0 ns at
* slow_hot. The PMOS is wide because it loses the most at slow_hot.
XMNA1 a1 n1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPA1 a1 n1 VDDD VDDD sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMNB1 b1 a1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPB1 b1 a1 VDDD VDDD sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMNP1 oP1 a1 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMPP1 oP1 a1 VDDD VDDD sg13_lv_pmos w=36u l=0.13u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XRP1 oP1 P1 VSS rppd w=4u l=4.4u b=0
XMNPB1 oP1B b1 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMPPB1 oP1B b1 VDDD VDDD sg13_lv_pmos w=36u l=0.13u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XRPB1 oP1B P1B VSS rppd w=4u l=4.4u b=0

* PHASE 1 DELAY CHAIN
* Two stages of 16 kOhm rppd into 110 fF of MIM set most of the bottom-plate
* delay (3.1 ns at fast_cold, 6.9 ns at slow_cold). An inverter chain alone
* spread 2.8 times over the corners and could not hold the 3 to 10 ns gap.
XMND11 dl11 b1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD11 dl11 b1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRD11 dl11 rc11 VSS rppd w=0.5u l=31u b=0
XCD11 rc11 VSS cap_cmim w=8.5u l=8.5u
XMND12 dl12 rc11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD12 dl12 rc11 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRD12 dl12 rc12 VSS rppd w=0.5u l=31u b=0
XCD12 rc12 VSS cap_cmim w=8.5u l=8.5u
XMND13 dl13 rc12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD13 dl13 rc12 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND14 dl14 dl13 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPD14 dl14 dl13 VDDD VDDD sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* PHASE 1 BOTTOM-PLATE DRIVERS
XMNC1 c1 dl14 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPC1 c1 dl14 VDDD VDDD sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMNE1 e1 c1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPE1 e1 c1 VDDD VDDD sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMNPD1 oP1D c1 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMPPD1 oP1D c1 VDDD VDDD sg13_lv_pmos w=36u l=0.13u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XRPD1 oP1D P1D VSS rppd w=4u l=4.4u b=0
XMNPDB1 oP1DB e1 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMPPDB1 oP1DB e1 VDDD VDDD sg13_lv_pmos w=36u l=0.13u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XRPDB1 oP1DB P1DB VSS rppd w=4u l=4.4u b=0

* COMPARATOR CLOCK
* 0.2 pF of comparator tails, 2.4 kOhm of rppd for the same edge as the phases
XMNPC oPC c1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPPC oPC c1 VDDD VDDD sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XRPC oPC PC VSS rppd w=1u l=9.4u b=0

* PHASE 2 DRIVERS
* as phase 1
XMNA2 a2 n2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPA2 a2 n2 VDDD VDDD sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMNB2 b2 a2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPB2 b2 a2 VDDD VDDD sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMNP2 oP2 a2 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMPP2 oP2 a2 VDDD VDDD sg13_lv_pmos w=36u l=0.13u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XRP2 oP2 P2 VSS rppd w=4u l=4.4u b=0
XMNPB2 oP2B b2 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMPPB2 oP2B b2 VDDD VDDD sg13_lv_pmos w=36u l=0.13u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
XRPB2 oP2B P2B VSS rppd w=4u l=4.4u b=0

* PHASE 2 DELAY CHAIN
* as phase 1
XMND21 dl21 b2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD21 dl21 b2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRD21 dl21 rc21 VSS rppd w=0.5u l=31u b=0
XCD21 rc21 VSS cap_cmim w=8.5u l=8.5u
XMND22 dl22 rc21 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD22 dl22 rc21 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRD22 dl22 rc22 VSS rppd w=0.5u l=31u b=0
XCD22 rc22 VSS cap_cmim w=8.5u l=8.5u
XMND23 dl23 rc22 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD23 dl23 rc22 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND24 dl24 dl23 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPD24 dl24 dl23 VDDD VDDD sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u

* PHASE 2 BOTTOM-PLATE DRIVERS
* P2D carries both dacdrv and the four VCM gates of the resonator and Cs2, about 0.5 pF
* with its route; 4u/10u into a 2.5u rppd keeps its edge under 1 ns at slow_cold
XMNC2 c2 dl24 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPC2 c2 dl24 VDDD VDDD sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMNE2 e2 c2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPE2 e2 c2 VDDD VDDD sg13_lv_pmos w=7.5u l=0.13u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XMNPD2 oP2D c2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPPD2 oP2D c2 VDDD VDDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRPD2 oP2D P2D VSS rppd w=2.5u l=9.2u b=0
XMNPDB2 oP2DB e2 VSS VSS sg13_lv_nmos w=3.1u l=0.13u ng=1 as=1.054p ad=1.054p ps=6.88u pd=6.88u
XMPPDB2 oP2DB e2 VDDD VDDD sg13_lv_pmos w=8.2u l=0.13u ng=1 as=2.788p ad=2.788p ps=17.08u pd=17.08u
XRPDB2 oP2DB P2DB VSS rppd w=2u l=7u b=0
.ends clkgen
