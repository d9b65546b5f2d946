.subckt comparator INP INN REFP REFN PC Q QB VDDA VSS

* INPUT PAIRS
* Signal and reference pairs share the regeneration nodes, so the latch trips where
* INP - INN = REFP - REFN. At 3u x 0.4u the four devices give about 7 mV of offset
* sigma (3.9 mV um in the kit), an eighth of LSB/2. Larger pairs pull x2 harder when
* the tail falls, and at 5u x 0.5u that kickback moved the outer trip points by 116 mV.
XMNIP sp INP sip VSS sg13_lv_nmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNRN sp REFN srn VSS sg13_lv_nmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNIN sn INN sin VSS sg13_lv_nmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNRP sn REFP srp VSS sg13_lv_nmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* SOURCE DEGENERATION
* Near an outer threshold one gate on each side sits near 0.43 V and barely conducts,
* so an offset between the x2 and ladder common modes acts on the other device alone
* and moved the outer trip points by twice that offset. 16 kOhm per device makes
* each current nearly linear in its gate voltage, so both gates weigh the offset alike.
* 5 kOhm only halved the error, and 26 kOhm left some decisions unresolved.
XRIP sip tail VSS rppd w=0.5u l=30u b=0
XRRN srn tail VSS rppd w=0.5u l=30u b=0
XRIN sin tail VSS rppd w=0.5u l=30u b=0
XRRP srp tail VSS rppd w=0.5u l=30u b=0

* TAIL SWITCH
* minimum length, 2u is enough to resolve 1 mV in a few ns
XMNT tail PC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* REGENERATION
* minimum length for the shortest regeneration time constant
XMNXP op on sp VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNXN on op sn VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPXP op on VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPXN on op VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
