clkgen phase timing and edges

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vclk clks 0 pulse(0 {vddd} 10n 1n 1n 389.625n 781.25n)
rclk clks clk 100

xgen clk p1 p1b p1d p1db p2 p2b p2d p2db pc vddd 0 clkgen

* PHASE LOADS
* The switch gates that ricta_sdm hangs on each phase, counted in int1, int2, both
* dacdrv and the quantizer and lumped by geometry. Switches sit at mid-rail, the
* top-plate PMOS at VCMI, logic inputs at their rails.
vcmsd cmsd 0 0.6
vcmi vcmi 0 0.7
xlp1a cmsd p1 cmsd 0 sg13_lv_nmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xlp1b cmsd p1 cmsd 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp1ba cmsd p1b cmsd vdda sg13_lv_pmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xlp1bb vcmi p1b vcmi vcmi sg13_lv_pmos w=100u l=0.13u ng=1 as=34p ad=34p ps=200.68u pd=200.68u
xlp1da cmsd p1d cmsd 0 sg13_lv_nmos w=108u l=0.5u ng=1 as=36.72p ad=36.72p ps=216.68u pd=216.68u
xlp1db 0 p1d 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlp1dc vdda p1d vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlp1dba cmsd p1db cmsd vdda sg13_lv_pmos w=108u l=0.5u ng=1 as=36.72p ad=36.72p ps=216.68u pd=216.68u
xlp2a cmsd p2 cmsd 0 sg13_lv_nmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xlp2b cmsd p2 cmsd 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlp2ba cmsd p2b cmsd vdda sg13_lv_pmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xlp2bb vcmi p2b vcmi vcmi sg13_lv_pmos w=100u l=0.13u ng=1 as=34p ad=34p ps=200.68u pd=200.68u
xlp2da cmsd p2d cmsd 0 sg13_lv_nmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xlp2db 0 p2d 0 0 sg13_lv_nmos w=33.6u l=0.13u ng=1 as=11.42p ad=11.42p ps=67.88u pd=67.88u
xlp2dc vddd p2d vddd vddd sg13_lv_pmos w=33.6u l=0.13u ng=1 as=11.42p ad=11.42p ps=67.88u pd=67.88u
xlp2dba cmsd p2db cmsd vdda sg13_lv_pmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xlpca 0 pc 0 0 sg13_lv_nmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xlpcb vdda pc vdda vdda sg13_lv_pmos w=28u l=0.13u ng=1 as=9.52p ad=9.52p ps=56.68u pd=56.68u

* ROUTES
* each phase runs along both integrators, PC stays inside the quantizer
xwp1 p1 0 cparasitic c=100f
xwp1b p1b 0 cparasitic c=100f
xwp1d p1d 0 cparasitic c=100f
xwp1db p1db 0 cparasitic c=100f
xwp2 p2 0 cparasitic c=100f
xwp2b p2b 0 cparasitic c=100f
xwp2d p2d 0 cparasitic c=100f
xwp2db p2db 0 cparasitic c=100f
xwpc pc 0 cparasitic c=30f

.control
set num_threads=1
save v(vddd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(pc)
tran 20p 3.2u 0 50p

let supply = v(vddd)[1]
let vmid = 0.5*supply
let vlow = 0.1*supply
let vhigh = 0.9*supply
let period = 781.25e-9
let failed = 0
let gap = 1
let p1d_delay = 1
let p2d_delay = 1
let pc_delay = 1
let late_gap = 1
let edge_max = 0
let edge_min = 1

* CYCLES 2 AND 3
* CLK rises 10 ns into each cycle, so each window opens before P2 falls.
let cycle = 2
while cycle < 4
  let start = cycle*period
  let tp2f = -1
  let tp1r = -1
  let tp1f = -1
  let tp2r = -1
  let tp1df = -1
  let tp2df = -1
  let tpcr = -1
  meas tran tp2f when v(p2)=$&vmid fall=1 td=$&start
  meas tran tp1r when v(p1)=$&vmid rise=1 td=$&start
  meas tran tp1f when v(p1)=$&vmid fall=1 td=$&start
  meas tran tp2r when v(p2)=$&vmid rise=1 td=$&start
  meas tran tp1df when v(p1d)=$&vmid fall=1 td=$&start
  meas tran tp2df when v(p2d)=$&vmid fall=1 td=$&start
  meas tran tpcr when v(pc)=$&vmid rise=1 td=$&start
  if tp2f lt 0 or tp1r lt 0 or tp1f lt 0 or tp2r lt 0 or tp1df lt 0 or tp2df lt 0 or tpcr lt 0
    echo "error: phase edge not found in cycle $&cycle"
    let failed = 1
  end
  let gap = min(gap, min(tp1r - tp2f, tp2r - tp1f))
  let late_gap = min(late_gap, min(tp1r - tp2df, tp2r - tp1df))
  let p1d_delay = min(p1d_delay, tp1df - tp1f)
  let p2d_delay = min(p2d_delay, tp2df - tp2f)
  let pc_delay = min(pc_delay, tpcr - tp1r)

  foreach node p1 p1b p1d p1db p2 p2b p2d p2db pc
    let trise = -1
    let tfall = -1
    meas tran trise trig v($node) val=$&vlow rise=1 td=$&start targ v($node) val=$&vhigh rise=1 td=$&start
    meas tran tfall trig v($node) val=$&vhigh fall=1 td=$&start targ v($node) val=$&vlow fall=1 td=$&start
    if trise le 0 or tfall le 0
      echo "error: edge of $node not found in cycle $&cycle"
      let failed = 1
    end
    let edge_max = max(edge_max, max(trise, tfall))
    let edge_min = min(edge_min, min(trise, tfall))
  end
  let cycle = cycle + 1
end

if failed eq 0
  let nonoverlap_ns = gap*1e9
  let late_gap_ns = late_gap*1e9
  let p1d_delay_ns = p1d_delay*1e9
  let p2d_delay_ns = p2d_delay*1e9
  let pc_delay_ns = pc_delay*1e9
  let edge_ns = edge_max*1e9
  let edge_min_ns = edge_min*1e9
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "late_gap_ns = $&late_gap_ns"
  echo "p1d_delay_ns = $&p1d_delay_ns"
  echo "p2d_delay_ns = $&p2d_delay_ns"
  echo "pc_delay_ns = $&pc_delay_ns"
  echo "edge_ns = $&edge_ns"
  echo "edge_min_ns = $&edge_min_ns"
end
.endc
.end
