.subckt comparator INP INN REFP REFN PC Q QB VDDA VSS

* PREAMPLIFIER
* The signal pair and the reference pair sum their drain currents on dp and dn, so
* dp - dn crosses zero where INP - INN = REFP - REFN and the latch sees only that
* difference. The stage is static: no tail switches under the x2 gates, whose kick had
* put x2 over 0.6 V when dynamic input pairs were made large enough for 4 mV of offset.
* Each device is a follower into its own 100 kOhm, so its current stays nearly linear
* in its gate from 0.44 to 0.76 V (outer thresholds with 30 mV of common-mode offset)
* and the x2 and ladder common modes weigh alike: the weakest device still drops 84 mV
* on its resistor at slow_cold. 3u x 8u gives 0.8 mV of threshold sigma; long and
* narrow raises VGS, so the degeneration takes only 0.2 V at a 0.6 V gate and leaves
* the loads room for a gain of 0.81 to 0.91. About 2 uA a device.
XMAIP dp INP sip VSS sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMARN dp REFN srn VSS sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMAIN dn INN sin VSS sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMARP dn REFP srp VSS sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 1u wide: at 2u the trip errors at tt were 2.85 against 2.94 mV rms, for 77 % more
* resistor area. The loads are 2u wide, where it counts more (below).
XRSIP sip VSS VSS rppd w=1u l=384u b=0
XRSRN srn VSS VSS rppd w=1u l=384u b=0
XRSIN sin VSS VSS rppd w=1u l=384u b=0
XRSRP srp VSS VSS rppd w=1u l=384u b=0
* 146 kOhm loads: outputs near 0.6 V at tt and 0.51 V at slow_hot, which keeps the
* device with the highest gate out of triode. With the latch gates they settle in
* about 30 ns, long before PC. 2u wide: the kit's width error gave 1u resistors 0.1 %
* of mismatch against 0.04 %, and the trip errors at tt were 3.96 against 2.85 mV rms
* with every resistor 1u wide.
XRLP VDDA dp VSS rppd w=2u l=1120u b=0
XRLN VDDA dn VSS rppd w=2u l=1120u b=0

* LATCH INPUT PAIR
* The preamplifier leaves the latch near zero input at every trip point, so the pair
* needs no degeneration. 20u x 1u gives 1.2 mV of pair sigma, 1.4 mV on x2 after the
* preamplifier. dp falls when INP - INN wins, so the side of sp takes dn.
XMLP sp dn tail VSS sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMLN sn dp tail VSS sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* TAIL SWITCH
* minimum length, 4u for the wider input pair
XMNT tail PC VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REGENERATION
* 8u x 0.5u: with 4u x 0.4u the trip errors at tt were 4.1 against 3.8 mV rms (2u x 6u
* preamplifier devices, 1u resistors, the trip bench's clock then starting at 300 ns).
XMNXP op on sp VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNXN on op sn VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPXP op on VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPXN on op VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PRECHARGE
* The drains of the input pairs are precharged as well, so no charge from the
* previous decision is left on them.
XMPRop op PC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRon on PC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRsp sp PC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPRsn sn PC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT BUFFERS
* The latch must not load op and on directly. A NAND input presents a capacitance
* that depends on the latch state, and that imbalance showed up as more than 10 mV
* of hysteresis. The first inverters start every decision in the same state.
XMNBP1 opb op VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPBP1 opb op VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNBN1 onb on VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPBN1 onb on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNBP2 opd opb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPBP2 opd opb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNBN2 ond onb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPBN2 ond onb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT LATCH
* op falls when INP - INN wins, which sets Q. 1u NANDs drive two dacdrv inputs and the pin.
XMNQa Q opd Qm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNQb Qm QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPQa Q opd VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPQb Q QB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNQBa QB ond QBm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNQBb QBm Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPQBa QB ond VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPQBb QB Q VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator
