clkgen phase timing and edges

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vclk clks 0 pulse(0 {vddd} 10n 1n 1n 389.625n 781.25n)
rclk clks clk 100

xgen clk p1 p1b p1d p1db p2 p2b p2d p2db pc vddd 0 clkgen

* LOADS
* Integrator switch gates and wire on the main phases, two dacdrv on P2D,
* seven comparator tails on PC.
xl1 p1 0 cap_cmim w=31.6u l=31.6u
xl2 p1b 0 cap_cmim w=31.6u l=31.6u
xl3 p1d 0 cap_cmim w=31.6u l=31.6u
xl4 p1db 0 cap_cmim w=31.6u l=31.6u
xl5 p2 0 cap_cmim w=31.6u l=31.6u
xl6 p2b 0 cap_cmim w=31.6u l=31.6u
xl7 p2d 0 cap_cmim w=11.5u l=11.5u
xl8 p2db 0 cap_cmim w=18.3u l=18.3u
xl9 pc 0 cap_cmim w=11.5u l=11.5u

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
