dacdrv unit drivers, overlap and complements

* SUPPLIES AND CLOCK
* The supplies ramp up over 200 ns because the operating point of the clock
* generator latch did not converge at slow_cold.
vdda vdda 0 pwl(0 0 200n {vdd})
vddd vddd 0 pwl(0 0 200n {vddd})
vclk clks 0 pulse(0 {vddd} 10n 1n 1n 389.625n 781.25n)
rclk clks clk 100
xgen clk p1 p1b p1d p1db p2 p2b p2d p2db pc vddd 0 clkgen
xl1 p1 0 cap_cmim w=31.6u l=31.6u
xl2 p1b 0 cap_cmim w=31.6u l=31.6u
xl3 p1d 0 cap_cmim w=31.6u l=31.6u
xl4 p1db 0 cap_cmim w=31.6u l=31.6u
xl5 p2 0 cap_cmim w=31.6u l=31.6u
xl6 p2b 0 cap_cmim w=31.6u l=31.6u
xl8 p2db 0 cap_cmim w=18.3u l=18.3u
xl9 pc 0 cap_cmim w=11.5u l=11.5u
* P2D route to both drivers
xlw p2d 0 cparasitic c=60f

* THERMOMETER PATTERN
* Codes 0 7 3 4 1 6 2 5 7 0 4 3 6 1 5 2 in cycles 2 to 17. T changes 40 ns after CLK rises,
* where the quantizer outputs settle, while P2D is low.
vt0 ts0 0 pwl(0 0 2383.75n {0*vddd} 2384.75n {1*vddd} 8633.75n {1*vddd} 8634.75n {0*vddd} 9415n {0*vddd} 9416n {1*vddd})
rt0 ts0 t0 100
vt1 ts1 0 pwl(0 0 2383.75n {0*vddd} 2384.75n {1*vddd} 4727.5n {1*vddd} 4728.5n {0*vddd} 5508.75n {0*vddd} 5509.75n {1*vddd} 8633.75n {1*vddd} 8634.75n {0*vddd} 9415n {0*vddd} 9416n {1*vddd} 11758.8n {1*vddd} 11759.8n {0*vddd} 12540n {0*vddd} 12541n {1*vddd})
rt1 ts1 t1 100
vt2 ts2 0 pwl(0 0 2383.75n {0*vddd} 2384.75n {1*vddd} 4727.5n {1*vddd} 4728.5n {0*vddd} 5508.75n {0*vddd} 5509.75n {1*vddd} 6290n {1*vddd} 6291n {0*vddd} 7071.25n {0*vddd} 7072.25n {1*vddd} 8633.75n {1*vddd} 8634.75n {0*vddd} 9415n {0*vddd} 9416n {1*vddd} 11758.8n {1*vddd} 11759.8n {0*vddd} 12540n {0*vddd} 12541n {1*vddd} 13321.2n {1*vddd} 13322.2n {0*vddd})
rt2 ts2 t2 100
vt3 ts3 0 pwl(0 0 2383.75n {0*vddd} 2384.75n {1*vddd} 3165n {1*vddd} 3166n {0*vddd} 3946.25n {0*vddd} 3947.25n {1*vddd} 4727.5n {1*vddd} 4728.5n {0*vddd} 5508.75n {0*vddd} 5509.75n {1*vddd} 6290n {1*vddd} 6291n {0*vddd} 7071.25n {0*vddd} 7072.25n {1*vddd} 8633.75n {1*vddd} 8634.75n {0*vddd} 9415n {0*vddd} 9416n {1*vddd} 10196.2n {1*vddd} 10197.2n {0*vddd} 10977.5n {0*vddd} 10978.5n {1*vddd} 11758.8n {1*vddd} 11759.8n {0*vddd} 12540n {0*vddd} 12541n {1*vddd} 13321.2n {1*vddd} 13322.2n {0*vddd})
rt3 ts3 t3 100
vt4 ts4 0 pwl(0 0 2383.75n {0*vddd} 2384.75n {1*vddd} 3165n {1*vddd} 3166n {0*vddd} 5508.75n {0*vddd} 5509.75n {1*vddd} 6290n {1*vddd} 6291n {0*vddd} 7071.25n {0*vddd} 7072.25n {1*vddd} 8633.75n {1*vddd} 8634.75n {0*vddd} 10977.5n {0*vddd} 10978.5n {1*vddd} 11758.8n {1*vddd} 11759.8n {0*vddd} 12540n {0*vddd} 12541n {1*vddd} 13321.2n {1*vddd} 13322.2n {0*vddd})
rt4 ts4 t4 100
vt5 ts5 0 pwl(0 0 2383.75n {0*vddd} 2384.75n {1*vddd} 3165n {1*vddd} 3166n {0*vddd} 5508.75n {0*vddd} 5509.75n {1*vddd} 6290n {1*vddd} 6291n {0*vddd} 7852.5n {0*vddd} 7853.5n {1*vddd} 8633.75n {1*vddd} 8634.75n {0*vddd} 10977.5n {0*vddd} 10978.5n {1*vddd} 11758.8n {1*vddd} 11759.8n {0*vddd})
rt5 ts5 t5 100
vt6 ts6 0 pwl(0 0 2383.75n {0*vddd} 2384.75n {1*vddd} 3165n {1*vddd} 3166n {0*vddd} 7852.5n {0*vddd} 7853.5n {1*vddd} 8633.75n {1*vddd} 8634.75n {0*vddd})
rt6 ts6 t6 100

* DRIVERS OF BOTH INTEGRATORS
xdrv1 t0 t1 t2 t3 t4 t5 t6 p2d int1up0 int1up1 int1up2 int1up3 int1up4 int1up5 int1up6 int1upb0 int1upb1 int1upb2 int1upb3 int1upb4 int1upb5 int1upb6 int1dn0 int1dn1 int1dn2 int1dn3 int1dn4 int1dn5 int1dn6 int1dnb0 int1dnb1 int1dnb2 int1dnb3 int1dnb4 int1dnb5 int1dnb6 vddd 0 dacdrv
xdrv2 t0 t1 t2 t3 t4 t5 t6 p2d int2up0 int2up1 int2up2 int2up3 int2up4 int2up5 int2up6 int2upb0 int2upb1 int2upb2 int2upb3 int2upb4 int2upb5 int2upb6 int2dn0 int2dn1 int2dn2 int2dn3 int2dn4 int2dn5 int2dn6 int2dnb0 int2dnb1 int2dnb2 int2dnb3 int2dnb4 int2dnb5 int2dnb6 vddd 0 dacdrv

* SWITCH GATES
* About 20 fF each, NMOS gates on UP and DN, PMOS gates on UPB and DNB.
xg1up0 0 int1up0 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dn0 0 int1dn0 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1upb0 vddd int1upb0 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dnb0 vddd int1dnb0 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1up1 0 int1up1 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dn1 0 int1dn1 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1upb1 vddd int1upb1 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dnb1 vddd int1dnb1 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1up2 0 int1up2 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dn2 0 int1dn2 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1upb2 vddd int1upb2 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dnb2 vddd int1dnb2 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1up3 0 int1up3 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dn3 0 int1dn3 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1upb3 vddd int1upb3 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dnb3 vddd int1dnb3 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1up4 0 int1up4 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dn4 0 int1dn4 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1upb4 vddd int1upb4 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dnb4 vddd int1dnb4 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1up5 0 int1up5 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dn5 0 int1dn5 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1upb5 vddd int1upb5 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dnb5 vddd int1dnb5 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1up6 0 int1up6 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dn6 0 int1dn6 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1upb6 vddd int1upb6 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg1dnb6 vddd int1dnb6 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2up0 0 int2up0 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dn0 0 int2dn0 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2upb0 vddd int2upb0 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dnb0 vddd int2dnb0 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2up1 0 int2up1 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dn1 0 int2dn1 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2upb1 vddd int2upb1 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dnb1 vddd int2dnb1 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2up2 0 int2up2 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dn2 0 int2dn2 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2upb2 vddd int2upb2 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dnb2 vddd int2dnb2 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2up3 0 int2up3 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dn3 0 int2dn3 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2upb3 vddd int2upb3 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dnb3 vddd int2dnb3 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2up4 0 int2up4 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dn4 0 int2dn4 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2upb4 vddd int2upb4 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dnb4 vddd int2dnb4 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2up5 0 int2up5 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dn5 0 int2dn5 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2upb5 vddd int2upb5 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dnb5 vddd int2dnb5 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2up6 0 int2up6 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dn6 0 int2dn6 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2upb6 vddd int2upb6 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xg2dnb6 vddd int2dnb6 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.control
set num_threads=1
save v(vddd) v(p2d) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(t6) v(int1up0) v(int1up1) v(int1up2) v(int1up3) v(int1up4) v(int1up5) v(int1up6)
+ v(int1upb0) v(int1upb1) v(int1upb2) v(int1upb3) v(int1upb4) v(int1upb5) v(int1upb6) v(int1dn0)
+ v(int1dn1) v(int1dn2) v(int1dn3) v(int1dn4) v(int1dn5) v(int1dn6) v(int1dnb0) v(int1dnb1)
+ v(int1dnb2) v(int1dnb3) v(int1dnb4) v(int1dnb5) v(int1dnb6) v(int2up0) v(int2up1) v(int2up2)
+ v(int2up3) v(int2up4) v(int2up5) v(int2up6) v(int2upb0) v(int2upb1) v(int2upb2) v(int2upb3)
+ v(int2upb4) v(int2upb5) v(int2upb6) v(int2dn0) v(int2dn1) v(int2dn2) v(int2dn3) v(int2dn4)
+ v(int2dn5) v(int2dn6) v(int2dnb0) v(int2dnb1) v(int2dnb2) v(int2dnb3) v(int2dnb4) v(int2dnb5)
+ v(int2dnb6)
tran 97.65625n 14062.5n 0 2n
let supply = vecmax(v(vddd))
let vmid = 0.5*supply
let period = 781.25e-9
let first = 2
let last = 17
let failed = 0
let overlap_cycles = 0
let function_cycles = 0
let peak = 0

* OVERLAP
* The lower of UP and DN of a unit must stay under VDDD/2 through every cycle.
let low10 = (v(int1up0) + v(int1dn0) - abs(v(int1up0) - v(int1dn0)))/2
let low11 = (v(int1up1) + v(int1dn1) - abs(v(int1up1) - v(int1dn1)))/2
let low12 = (v(int1up2) + v(int1dn2) - abs(v(int1up2) - v(int1dn2)))/2
let low13 = (v(int1up3) + v(int1dn3) - abs(v(int1up3) - v(int1dn3)))/2
let low14 = (v(int1up4) + v(int1dn4) - abs(v(int1up4) - v(int1dn4)))/2
let low15 = (v(int1up5) + v(int1dn5) - abs(v(int1up5) - v(int1dn5)))/2
let low16 = (v(int1up6) + v(int1dn6) - abs(v(int1up6) - v(int1dn6)))/2
let low20 = (v(int2up0) + v(int2dn0) - abs(v(int2up0) - v(int2dn0)))/2
let low21 = (v(int2up1) + v(int2dn1) - abs(v(int2up1) - v(int2dn1)))/2
let low22 = (v(int2up2) + v(int2dn2) - abs(v(int2up2) - v(int2dn2)))/2
let low23 = (v(int2up3) + v(int2dn3) - abs(v(int2up3) - v(int2dn3)))/2
let low24 = (v(int2up4) + v(int2dn4) - abs(v(int2up4) - v(int2dn4)))/2
let low25 = (v(int2up5) + v(int2dn5) - abs(v(int2up5) - v(int2dn5)))/2
let low26 = (v(int2up6) + v(int2dn6) - abs(v(int2up6) - v(int2dn6)))/2
set tranplot = $curplot
let overlap = vector(last + 1)*0
let k = first
while k le last
  let start = k*period
  let stop = start + period
  let top = -1
  meas tran top max low10 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low11 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low12 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low13 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low14 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low15 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low16 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low20 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low21 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low22 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low23 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low24 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low25 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let top = -1
  meas tran top max low26 from=$&start to=$&stop
  if top lt 0
    let failed = 1
  end
  let peak = max(peak, top)
  let overlap[$&k] = overlap[$&k] + (top gt vmid)
  let k = k + 1
end

* COMPLEMENTS AND FUNCTION
* Read in the middle of phase 1 (all outputs low) and of phase 2 (UP = T, DN = not T).
linearize v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(int1up0) v(int1up1) v(int1up2) v(int1up3) v(int1up4)
+ v(int1up5) v(int1up6) v(int1upb0) v(int1upb1) v(int1upb2) v(int1upb3) v(int1upb4) v(int1upb5) v(int1upb6) v(int1dn0) v(int1dn1) v(int1dn2)
+ v(int1dn3) v(int1dn4) v(int1dn5) v(int1dn6) v(int1dnb0) v(int1dnb1) v(int1dnb2) v(int1dnb3) v(int1dnb4) v(int1dnb5) v(int1dnb6) v(int2up0)
+ v(int2up1) v(int2up2) v(int2up3) v(int2up4) v(int2up5) v(int2up6) v(int2upb0) v(int2upb1) v(int2upb2) v(int2upb3) v(int2upb4) v(int2upb5)
+ v(int2upb6) v(int2dn0) v(int2dn1) v(int2dn2) v(int2dn3) v(int2dn4) v(int2dn5) v(int2dn6) v(int2dnb0) v(int2dnb1) v(int2dnb2) v(int2dnb3)
+ v(int2dnb4) v(int2dnb5) v(int2dnb6)
set linplot = $curplot
let vmid = {$tranplot}.vmid
let first = {$tranplot}.first
let last = {$tranplot}.last
let wrong = vector(last + 1)*0
let split = vector(last + 1)*0
let k = first
while k le last
  let mid1 = 8*k + 2
  let mid2 = 8*k + 6
  let bit = v(t0)[$&mid2] gt vmid
  let disagree = ((v(int1up0)[$&mid1] gt vmid) eq (v(int1upb0)[$&mid1] gt vmid)) + ((v(int1dn0)[$&mid1] gt vmid) eq (v(int1dnb0)[$&mid1] gt vmid))
  let mismatch = (v(int1up0)[$&mid1] gt vmid) + (v(int1dn0)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int1up0)[$&mid2] gt vmid) eq (v(int1upb0)[$&mid2] gt vmid)) + ((v(int1dn0)[$&mid2] gt vmid) eq (v(int1dnb0)[$&mid2] gt vmid))
  let mismatch = ((v(int1up0)[$&mid2] gt vmid) ne bit) + ((v(int1dn0)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t1)[$&mid2] gt vmid
  let disagree = ((v(int1up1)[$&mid1] gt vmid) eq (v(int1upb1)[$&mid1] gt vmid)) + ((v(int1dn1)[$&mid1] gt vmid) eq (v(int1dnb1)[$&mid1] gt vmid))
  let mismatch = (v(int1up1)[$&mid1] gt vmid) + (v(int1dn1)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int1up1)[$&mid2] gt vmid) eq (v(int1upb1)[$&mid2] gt vmid)) + ((v(int1dn1)[$&mid2] gt vmid) eq (v(int1dnb1)[$&mid2] gt vmid))
  let mismatch = ((v(int1up1)[$&mid2] gt vmid) ne bit) + ((v(int1dn1)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t2)[$&mid2] gt vmid
  let disagree = ((v(int1up2)[$&mid1] gt vmid) eq (v(int1upb2)[$&mid1] gt vmid)) + ((v(int1dn2)[$&mid1] gt vmid) eq (v(int1dnb2)[$&mid1] gt vmid))
  let mismatch = (v(int1up2)[$&mid1] gt vmid) + (v(int1dn2)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int1up2)[$&mid2] gt vmid) eq (v(int1upb2)[$&mid2] gt vmid)) + ((v(int1dn2)[$&mid2] gt vmid) eq (v(int1dnb2)[$&mid2] gt vmid))
  let mismatch = ((v(int1up2)[$&mid2] gt vmid) ne bit) + ((v(int1dn2)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t3)[$&mid2] gt vmid
  let disagree = ((v(int1up3)[$&mid1] gt vmid) eq (v(int1upb3)[$&mid1] gt vmid)) + ((v(int1dn3)[$&mid1] gt vmid) eq (v(int1dnb3)[$&mid1] gt vmid))
  let mismatch = (v(int1up3)[$&mid1] gt vmid) + (v(int1dn3)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int1up3)[$&mid2] gt vmid) eq (v(int1upb3)[$&mid2] gt vmid)) + ((v(int1dn3)[$&mid2] gt vmid) eq (v(int1dnb3)[$&mid2] gt vmid))
  let mismatch = ((v(int1up3)[$&mid2] gt vmid) ne bit) + ((v(int1dn3)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t4)[$&mid2] gt vmid
  let disagree = ((v(int1up4)[$&mid1] gt vmid) eq (v(int1upb4)[$&mid1] gt vmid)) + ((v(int1dn4)[$&mid1] gt vmid) eq (v(int1dnb4)[$&mid1] gt vmid))
  let mismatch = (v(int1up4)[$&mid1] gt vmid) + (v(int1dn4)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int1up4)[$&mid2] gt vmid) eq (v(int1upb4)[$&mid2] gt vmid)) + ((v(int1dn4)[$&mid2] gt vmid) eq (v(int1dnb4)[$&mid2] gt vmid))
  let mismatch = ((v(int1up4)[$&mid2] gt vmid) ne bit) + ((v(int1dn4)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t5)[$&mid2] gt vmid
  let disagree = ((v(int1up5)[$&mid1] gt vmid) eq (v(int1upb5)[$&mid1] gt vmid)) + ((v(int1dn5)[$&mid1] gt vmid) eq (v(int1dnb5)[$&mid1] gt vmid))
  let mismatch = (v(int1up5)[$&mid1] gt vmid) + (v(int1dn5)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int1up5)[$&mid2] gt vmid) eq (v(int1upb5)[$&mid2] gt vmid)) + ((v(int1dn5)[$&mid2] gt vmid) eq (v(int1dnb5)[$&mid2] gt vmid))
  let mismatch = ((v(int1up5)[$&mid2] gt vmid) ne bit) + ((v(int1dn5)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t6)[$&mid2] gt vmid
  let disagree = ((v(int1up6)[$&mid1] gt vmid) eq (v(int1upb6)[$&mid1] gt vmid)) + ((v(int1dn6)[$&mid1] gt vmid) eq (v(int1dnb6)[$&mid1] gt vmid))
  let mismatch = (v(int1up6)[$&mid1] gt vmid) + (v(int1dn6)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int1up6)[$&mid2] gt vmid) eq (v(int1upb6)[$&mid2] gt vmid)) + ((v(int1dn6)[$&mid2] gt vmid) eq (v(int1dnb6)[$&mid2] gt vmid))
  let mismatch = ((v(int1up6)[$&mid2] gt vmid) ne bit) + ((v(int1dn6)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t0)[$&mid2] gt vmid
  let disagree = ((v(int2up0)[$&mid1] gt vmid) eq (v(int2upb0)[$&mid1] gt vmid)) + ((v(int2dn0)[$&mid1] gt vmid) eq (v(int2dnb0)[$&mid1] gt vmid))
  let mismatch = (v(int2up0)[$&mid1] gt vmid) + (v(int2dn0)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int2up0)[$&mid2] gt vmid) eq (v(int2upb0)[$&mid2] gt vmid)) + ((v(int2dn0)[$&mid2] gt vmid) eq (v(int2dnb0)[$&mid2] gt vmid))
  let mismatch = ((v(int2up0)[$&mid2] gt vmid) ne bit) + ((v(int2dn0)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t1)[$&mid2] gt vmid
  let disagree = ((v(int2up1)[$&mid1] gt vmid) eq (v(int2upb1)[$&mid1] gt vmid)) + ((v(int2dn1)[$&mid1] gt vmid) eq (v(int2dnb1)[$&mid1] gt vmid))
  let mismatch = (v(int2up1)[$&mid1] gt vmid) + (v(int2dn1)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int2up1)[$&mid2] gt vmid) eq (v(int2upb1)[$&mid2] gt vmid)) + ((v(int2dn1)[$&mid2] gt vmid) eq (v(int2dnb1)[$&mid2] gt vmid))
  let mismatch = ((v(int2up1)[$&mid2] gt vmid) ne bit) + ((v(int2dn1)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t2)[$&mid2] gt vmid
  let disagree = ((v(int2up2)[$&mid1] gt vmid) eq (v(int2upb2)[$&mid1] gt vmid)) + ((v(int2dn2)[$&mid1] gt vmid) eq (v(int2dnb2)[$&mid1] gt vmid))
  let mismatch = (v(int2up2)[$&mid1] gt vmid) + (v(int2dn2)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int2up2)[$&mid2] gt vmid) eq (v(int2upb2)[$&mid2] gt vmid)) + ((v(int2dn2)[$&mid2] gt vmid) eq (v(int2dnb2)[$&mid2] gt vmid))
  let mismatch = ((v(int2up2)[$&mid2] gt vmid) ne bit) + ((v(int2dn2)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t3)[$&mid2] gt vmid
  let disagree = ((v(int2up3)[$&mid1] gt vmid) eq (v(int2upb3)[$&mid1] gt vmid)) + ((v(int2dn3)[$&mid1] gt vmid) eq (v(int2dnb3)[$&mid1] gt vmid))
  let mismatch = (v(int2up3)[$&mid1] gt vmid) + (v(int2dn3)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int2up3)[$&mid2] gt vmid) eq (v(int2upb3)[$&mid2] gt vmid)) + ((v(int2dn3)[$&mid2] gt vmid) eq (v(int2dnb3)[$&mid2] gt vmid))
  let mismatch = ((v(int2up3)[$&mid2] gt vmid) ne bit) + ((v(int2dn3)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t4)[$&mid2] gt vmid
  let disagree = ((v(int2up4)[$&mid1] gt vmid) eq (v(int2upb4)[$&mid1] gt vmid)) + ((v(int2dn4)[$&mid1] gt vmid) eq (v(int2dnb4)[$&mid1] gt vmid))
  let mismatch = (v(int2up4)[$&mid1] gt vmid) + (v(int2dn4)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int2up4)[$&mid2] gt vmid) eq (v(int2upb4)[$&mid2] gt vmid)) + ((v(int2dn4)[$&mid2] gt vmid) eq (v(int2dnb4)[$&mid2] gt vmid))
  let mismatch = ((v(int2up4)[$&mid2] gt vmid) ne bit) + ((v(int2dn4)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t5)[$&mid2] gt vmid
  let disagree = ((v(int2up5)[$&mid1] gt vmid) eq (v(int2upb5)[$&mid1] gt vmid)) + ((v(int2dn5)[$&mid1] gt vmid) eq (v(int2dnb5)[$&mid1] gt vmid))
  let mismatch = (v(int2up5)[$&mid1] gt vmid) + (v(int2dn5)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int2up5)[$&mid2] gt vmid) eq (v(int2upb5)[$&mid2] gt vmid)) + ((v(int2dn5)[$&mid2] gt vmid) eq (v(int2dnb5)[$&mid2] gt vmid))
  let mismatch = ((v(int2up5)[$&mid2] gt vmid) ne bit) + ((v(int2dn5)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let bit = v(t6)[$&mid2] gt vmid
  let disagree = ((v(int2up6)[$&mid1] gt vmid) eq (v(int2upb6)[$&mid1] gt vmid)) + ((v(int2dn6)[$&mid1] gt vmid) eq (v(int2dnb6)[$&mid1] gt vmid))
  let mismatch = (v(int2up6)[$&mid1] gt vmid) + (v(int2dn6)[$&mid1] gt vmid)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let disagree = ((v(int2up6)[$&mid2] gt vmid) eq (v(int2upb6)[$&mid2] gt vmid)) + ((v(int2dn6)[$&mid2] gt vmid) eq (v(int2dnb6)[$&mid2] gt vmid))
  let mismatch = ((v(int2up6)[$&mid2] gt vmid) ne bit) + ((v(int2dn6)[$&mid2] gt vmid) eq bit)
  let split[$&k] = split[$&k] + disagree
  let wrong[$&k] = wrong[$&k] + mismatch
  let k = k + 1
end
let function_cycles = mean(wrong gt 0)*length(wrong)
setplot $tranplot
let flagged = (overlap + {$linplot}.split) gt 0
let overlap_cycles = mean(flagged)*length(flagged)

if failed eq 0
  let overlap_errors = overlap_cycles
  let function_errors = {$linplot}.function_cycles
  let overlap_peak_v = peak
  echo "overlap_errors = $&overlap_errors"
  echo "function_errors = $&function_errors"
  echo "overlap_peak_v = $&overlap_peak_v"
else
  echo "error: overlap window not measured"
end
.endc
.end
