quantizer trip points and thermometer code

.include ../circuits/quantizer.sp

* SUPPLIES AND CLOCK
* The supplies ramp up over 200 ns. The operating point of seven latches failed to
* converge at slow_cold, and from zero it needs no solving.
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
xl7 p2d 0 cap_cmim w=11.5u l=11.5u
xl8 p2db 0 cap_cmim w=18.3u l=18.3u

* REFERENCES
vrefp vrefps 0 1.0
rrefp vrefps vrefp 100
vrefn vrefns 0 0.2
rrefn vrefns vrefn 100

* X2 STAIRCASE
* Seven windows of 15 levels around the ideal thresholds (j - 3) x 0.8/7 V, at -20 -15
* -11 -8 -5 -3 -1 0 1 3 5 8 11 15 20 mV, so the steps are 1 mV near each threshold.
* Steps fall 600 ns into each cycle, in phase 2, and cycles 0 and 1 are start-up.
vxp x2ps 0 pwl(
+ 0.0000n 0.4185714 2162.5000n 0.4185714 2172.5000n 0.4210715 2943.7500n 0.4210715 2953.7500n 0.4230715 3725.0000n 0.4230715
+ 3735.0000n 0.4245714 4506.2500n 0.4245714 4516.2500n 0.4260715 5287.5000n 0.4260715 5297.5000n 0.4270715 6068.7500n 0.4270715
+ 6078.7500n 0.4280714 6850.0000n 0.4280714 6860.0000n 0.4285714 7631.2500n 0.4285714 7641.2500n 0.4290714 8412.5000n 0.4290714
+ 8422.5000n 0.4300714 9193.7500n 0.4300714 9203.7500n 0.4310714 9975.0000n 0.4310714 9985.0000n 0.4325714 10756.2500n 0.4325714
+ 10766.2500n 0.4340714 11537.5000n 0.4340714 11547.5000n 0.4360714 12318.7500n 0.4360714 12328.7500n 0.4385714 13100.0000n 0.4385714
+ 13110.0000n 0.4757143 13881.2500n 0.4757143 13891.2500n 0.4782143 14662.5000n 0.4782143 14672.5000n 0.4802143 15443.7500n 0.4802143
+ 15453.7500n 0.4817143 16225.0000n 0.4817143 16235.0000n 0.4832143 17006.2500n 0.4832143 17016.2500n 0.4842143 17787.5000n 0.4842143
+ 17797.5000n 0.4852143 18568.7500n 0.4852143 18578.7500n 0.4857143 19350.0000n 0.4857143 19360.0000n 0.4862143 20131.2500n 0.4862143
+ 20141.2500n 0.4872143 20912.5000n 0.4872143 20922.5000n 0.4882143 21693.7500n 0.4882143 21703.7500n 0.4897143 22475.0000n 0.4897143
+ 22485.0000n 0.4912143 23256.2500n 0.4912143 23266.2500n 0.4932143 24037.5000n 0.4932143 24047.5000n 0.4957143 24818.7500n 0.4957143
+ 24828.7500n 0.5328572 25600.0000n 0.5328572 25610.0000n 0.5353571 26381.2500n 0.5353571 26391.2500n 0.5373571 27162.5000n 0.5373571
+ 27172.5000n 0.5388572 27943.7500n 0.5388572 27953.7500n 0.5403571 28725.0000n 0.5403571 28735.0000n 0.5413571 29506.2500n 0.5413571
+ 29516.2500n 0.5423571 30287.5000n 0.5423571 30297.5000n 0.5428572 31068.7500n 0.5428572 31078.7500n 0.5433571 31850.0000n 0.5433571
+ 31860.0000n 0.5443571 32631.2500n 0.5443571 32641.2500n 0.5453571 33412.5000n 0.5453571 33422.5000n 0.5468572 34193.7500n 0.5468572
+ 34203.7500n 0.5483571 34975.0000n 0.5483571 34985.0000n 0.5503571 35756.2500n 0.5503571 35766.2500n 0.5528572 36537.5000n 0.5528572
+ 36547.5000n 0.5900000 37318.7500n 0.5900000 37328.7500n 0.5925000 38100.0000n 0.5925000 38110.0000n 0.5945000 38881.2500n 0.5945000
+ 38891.2500n 0.5960000 39662.5000n 0.5960000 39672.5000n 0.5975000 40443.7500n 0.5975000 40453.7500n 0.5985000 41225.0000n 0.5985000
+ 41235.0000n 0.5995000 42006.2500n 0.5995000 42016.2500n 0.6000000 42787.5000n 0.6000000 42797.5000n 0.6005000 43568.7500n 0.6005000
+ 43578.7500n 0.6015000 44350.0000n 0.6015000 44360.0000n 0.6025000 45131.2500n 0.6025000 45141.2500n 0.6040000 45912.5000n 0.6040000
+ 45922.5000n 0.6055000 46693.7500n 0.6055000 46703.7500n 0.6075000 47475.0000n 0.6075000 47485.0000n 0.6100000 48256.2500n 0.6100000
+ 48266.2500n 0.6471428 49037.5000n 0.6471428 49047.5000n 0.6496428 49818.7500n 0.6496428 49828.7500n 0.6516428 50600.0000n 0.6516428
+ 50610.0000n 0.6531428 51381.2500n 0.6531428 51391.2500n 0.6546428 52162.5000n 0.6546428 52172.5000n 0.6556428 52943.7500n 0.6556428
+ 52953.7500n 0.6566429 53725.0000n 0.6566429 53735.0000n 0.6571428 54506.2500n 0.6571428 54516.2500n 0.6576429 55287.5000n 0.6576429
+ 55297.5000n 0.6586429 56068.7500n 0.6586429 56078.7500n 0.6596429 56850.0000n 0.6596429 56860.0000n 0.6611428 57631.2500n 0.6611428
+ 57641.2500n 0.6626429 58412.5000n 0.6626429 58422.5000n 0.6646429 59193.7500n 0.6646429 59203.7500n 0.6671428 59975.0000n 0.6671428
+ 59985.0000n 0.7042857 60756.2500n 0.7042857 60766.2500n 0.7067857 61537.5000n 0.7067857 61547.5000n 0.7087857 62318.7500n 0.7087857
+ 62328.7500n 0.7102857 63100.0000n 0.7102857 63110.0000n 0.7117857 63881.2500n 0.7117857 63891.2500n 0.7127857 64662.5000n 0.7127857
+ 64672.5000n 0.7137857 65443.7500n 0.7137857 65453.7500n 0.7142857 66225.0000n 0.7142857 66235.0000n 0.7147857 67006.2500n 0.7147857
+ 67016.2500n 0.7157857 67787.5000n 0.7157857 67797.5000n 0.7167857 68568.7500n 0.7167857 68578.7500n 0.7182857 69350.0000n 0.7182857
+ 69360.0000n 0.7197857 70131.2500n 0.7197857 70141.2500n 0.7217857 70912.5000n 0.7217857 70922.5000n 0.7242857 71693.7500n 0.7242857
+ 71703.7500n 0.7614285 72475.0000n 0.7614285 72485.0000n 0.7639285 73256.2500n 0.7639285 73266.2500n 0.7659285 74037.5000n 0.7659285
+ 74047.5000n 0.7674285 74818.7500n 0.7674285 74828.7500n 0.7689286 75600.0000n 0.7689286 75610.0000n 0.7699285 76381.2500n 0.7699285
+ 76391.2500n 0.7709286 77162.5000n 0.7709286 77172.5000n 0.7714285 77943.7500n 0.7714285 77953.7500n 0.7719285 78725.0000n 0.7719285
+ 78735.0000n 0.7729285 79506.2500n 0.7729285 79516.2500n 0.7739285 80287.5000n 0.7739285 80297.5000n 0.7754285 81068.7500n 0.7754285
+ 81078.7500n 0.7769285 81850.0000n 0.7769285 81860.0000n 0.7789285 82631.2500n 0.7789285 82641.2500n 0.7814285 )
vxn x2ns 0 pwl(
+ 0.0000n 0.7814285 2162.5000n 0.7814285 2172.5000n 0.7789285 2943.7500n 0.7789285 2953.7500n 0.7769285 3725.0000n 0.7769285
+ 3735.0000n 0.7754285 4506.2500n 0.7754285 4516.2500n 0.7739285 5287.5000n 0.7739285 5297.5000n 0.7729285 6068.7500n 0.7729285
+ 6078.7500n 0.7719285 6850.0000n 0.7719285 6860.0000n 0.7714285 7631.2500n 0.7714285 7641.2500n 0.7709286 8412.5000n 0.7709286
+ 8422.5000n 0.7699285 9193.7500n 0.7699285 9203.7500n 0.7689286 9975.0000n 0.7689286 9985.0000n 0.7674285 10756.2500n 0.7674285
+ 10766.2500n 0.7659285 11537.5000n 0.7659285 11547.5000n 0.7639285 12318.7500n 0.7639285 12328.7500n 0.7614285 13100.0000n 0.7614285
+ 13110.0000n 0.7242857 13881.2500n 0.7242857 13891.2500n 0.7217857 14662.5000n 0.7217857 14672.5000n 0.7197857 15443.7500n 0.7197857
+ 15453.7500n 0.7182857 16225.0000n 0.7182857 16235.0000n 0.7167857 17006.2500n 0.7167857 17016.2500n 0.7157857 17787.5000n 0.7157857
+ 17797.5000n 0.7147857 18568.7500n 0.7147857 18578.7500n 0.7142857 19350.0000n 0.7142857 19360.0000n 0.7137857 20131.2500n 0.7137857
+ 20141.2500n 0.7127857 20912.5000n 0.7127857 20922.5000n 0.7117857 21693.7500n 0.7117857 21703.7500n 0.7102857 22475.0000n 0.7102857
+ 22485.0000n 0.7087857 23256.2500n 0.7087857 23266.2500n 0.7067857 24037.5000n 0.7067857 24047.5000n 0.7042857 24818.7500n 0.7042857
+ 24828.7500n 0.6671428 25600.0000n 0.6671428 25610.0000n 0.6646429 26381.2500n 0.6646429 26391.2500n 0.6626429 27162.5000n 0.6626429
+ 27172.5000n 0.6611428 27943.7500n 0.6611428 27953.7500n 0.6596429 28725.0000n 0.6596429 28735.0000n 0.6586429 29506.2500n 0.6586429
+ 29516.2500n 0.6576429 30287.5000n 0.6576429 30297.5000n 0.6571428 31068.7500n 0.6571428 31078.7500n 0.6566429 31850.0000n 0.6566429
+ 31860.0000n 0.6556428 32631.2500n 0.6556428 32641.2500n 0.6546428 33412.5000n 0.6546428 33422.5000n 0.6531428 34193.7500n 0.6531428
+ 34203.7500n 0.6516428 34975.0000n 0.6516428 34985.0000n 0.6496428 35756.2500n 0.6496428 35766.2500n 0.6471428 36537.5000n 0.6471428
+ 36547.5000n 0.6100000 37318.7500n 0.6100000 37328.7500n 0.6075000 38100.0000n 0.6075000 38110.0000n 0.6055000 38881.2500n 0.6055000
+ 38891.2500n 0.6040000 39662.5000n 0.6040000 39672.5000n 0.6025000 40443.7500n 0.6025000 40453.7500n 0.6015000 41225.0000n 0.6015000
+ 41235.0000n 0.6005000 42006.2500n 0.6005000 42016.2500n 0.6000000 42787.5000n 0.6000000 42797.5000n 0.5995000 43568.7500n 0.5995000
+ 43578.7500n 0.5985000 44350.0000n 0.5985000 44360.0000n 0.5975000 45131.2500n 0.5975000 45141.2500n 0.5960000 45912.5000n 0.5960000
+ 45922.5000n 0.5945000 46693.7500n 0.5945000 46703.7500n 0.5925000 47475.0000n 0.5925000 47485.0000n 0.5900000 48256.2500n 0.5900000
+ 48266.2500n 0.5528572 49037.5000n 0.5528572 49047.5000n 0.5503571 49818.7500n 0.5503571 49828.7500n 0.5483571 50600.0000n 0.5483571
+ 50610.0000n 0.5468572 51381.2500n 0.5468572 51391.2500n 0.5453571 52162.5000n 0.5453571 52172.5000n 0.5443571 52943.7500n 0.5443571
+ 52953.7500n 0.5433571 53725.0000n 0.5433571 53735.0000n 0.5428572 54506.2500n 0.5428572 54516.2500n 0.5423571 55287.5000n 0.5423571
+ 55297.5000n 0.5413571 56068.7500n 0.5413571 56078.7500n 0.5403571 56850.0000n 0.5403571 56860.0000n 0.5388572 57631.2500n 0.5388572
+ 57641.2500n 0.5373571 58412.5000n 0.5373571 58422.5000n 0.5353571 59193.7500n 0.5353571 59203.7500n 0.5328572 59975.0000n 0.5328572
+ 59985.0000n 0.4957143 60756.2500n 0.4957143 60766.2500n 0.4932143 61537.5000n 0.4932143 61547.5000n 0.4912143 62318.7500n 0.4912143
+ 62328.7500n 0.4897143 63100.0000n 0.4897143 63110.0000n 0.4882143 63881.2500n 0.4882143 63891.2500n 0.4872143 64662.5000n 0.4872143
+ 64672.5000n 0.4862143 65443.7500n 0.4862143 65453.7500n 0.4857143 66225.0000n 0.4857143 66235.0000n 0.4852143 67006.2500n 0.4852143
+ 67016.2500n 0.4842143 67787.5000n 0.4842143 67797.5000n 0.4832143 68568.7500n 0.4832143 68578.7500n 0.4817143 69350.0000n 0.4817143
+ 69360.0000n 0.4802143 70131.2500n 0.4802143 70141.2500n 0.4782143 70912.5000n 0.4782143 70922.5000n 0.4757143 71693.7500n 0.4757143
+ 71703.7500n 0.4385714 72475.0000n 0.4385714 72485.0000n 0.4360714 73256.2500n 0.4360714 73266.2500n 0.4340714 74037.5000n 0.4340714
+ 74047.5000n 0.4325714 74818.7500n 0.4325714 74828.7500n 0.4310714 75600.0000n 0.4310714 75610.0000n 0.4300714 76381.2500n 0.4300714
+ 76391.2500n 0.4290714 77162.5000n 0.4290714 77172.5000n 0.4285714 77943.7500n 0.4285714 77953.7500n 0.4280714 78725.0000n 0.4280714
+ 78735.0000n 0.4270715 79506.2500n 0.4270715 79516.2500n 0.4260715 80287.5000n 0.4260715 80297.5000n 0.4245714 81068.7500n 0.4245714
+ 81078.7500n 0.4230715 81850.0000n 0.4230715 81860.0000n 0.4210715 82631.2500n 0.4210715 82641.2500n 0.4185714 )
rxp x2ps x2p 1k
rxn x2ns x2n 1k
* integrator output capacitance, 0.35 pF
xcxp x2p 0 cap_cmim w=15.3u l=15.3u
xcxn x2n 0 cap_cmim w=15.3u l=15.3u

xq x2p x2n vrefp vrefn pc q0 q1 q2 q3 q4 q5 q6 vdda 0 quantizer

* OUTPUT LOADS
* Two dacdrv inputs and the pin on every output.
xlq0n 0 q0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlq0p vddd q0 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlq0w q0 0 cparasitic c=10f
xlq1n 0 q1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlq1p vddd q1 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlq1w q1 0 cparasitic c=10f
xlq2n 0 q2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlq2p vddd q2 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlq2w q2 0 cparasitic c=10f
xlq3n 0 q3 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlq3p vddd q3 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlq3w q3 0 cparasitic c=10f
xlq4n 0 q4 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlq4p vddd q4 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlq4w q4 0 cparasitic c=10f
xlq5n 0 q5 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlq5p vddd q5 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlq5w q5 0 cparasitic c=10f
xlq6n 0 q6 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlq6p vddd q6 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlq6w q6 0 cparasitic c=10f

.control
set num_threads=1
save v(vdda) v(pc) v(x2p) v(x2n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(xq.xc0.op) v(xq.xc0.on) v(xq.xc1.op) v(xq.xc1.on) v(xq.xc2.op) v(xq.xc2.on)
+ v(xq.xc3.op) v(xq.xc3.on) v(xq.xc4.op) v(xq.xc4.on) v(xq.xc5.op) v(xq.xc5.on)
+ v(xq.xc6.op) v(xq.xc6.on)
tran 97.65625n 83.59375u 0 5n
let supply = vecmax(v(vdda))
let vmid = 0.5*supply
let period = 781.25e-9
let nsamples = 105
let window = 15
let first = 2
let failed = 0

* SAMPLED CODES
* x2 is read at the start of each cycle, before PC rises, and Q near its end.
set tranplot = $curplot
let fall0 = (v(xq.xc0.op) + v(xq.xc0.on) - abs(v(xq.xc0.op) - v(xq.xc0.on)))/2
let fall1 = (v(xq.xc1.op) + v(xq.xc1.on) - abs(v(xq.xc1.op) - v(xq.xc1.on)))/2
let fall2 = (v(xq.xc2.op) + v(xq.xc2.on) - abs(v(xq.xc2.op) - v(xq.xc2.on)))/2
let fall3 = (v(xq.xc3.op) + v(xq.xc3.on) - abs(v(xq.xc3.op) - v(xq.xc3.on)))/2
let fall4 = (v(xq.xc4.op) + v(xq.xc4.on) - abs(v(xq.xc4.op) - v(xq.xc4.on)))/2
let fall5 = (v(xq.xc5.op) + v(xq.xc5.on) - abs(v(xq.xc5.op) - v(xq.xc5.on)))/2
let fall6 = (v(xq.xc6.op) + v(xq.xc6.on) - abs(v(xq.xc6.op) - v(xq.xc6.on)))/2
linearize v(x2p) v(x2n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
let vmid = {$tranplot}.vmid
let nsamples = {$tranplot}.nsamples
let first = {$tranplot}.first
let x = vector(nsamples)*0
let ones = vector(7)*0
let thermometer = 0
let s = 0
while s lt nsamples
  let ix = 8*(first + s)
  let iq = ix + 7
  let x[$&s] = v(x2p)[$&ix] - v(x2n)[$&ix]
  let b0 = v(q0)[$&iq] gt vmid
  let b1 = v(q1)[$&iq] gt vmid
  let b2 = v(q2)[$&iq] gt vmid
  let b3 = v(q3)[$&iq] gt vmid
  let b4 = v(q4)[$&iq] gt vmid
  let b5 = v(q5)[$&iq] gt vmid
  let b6 = v(q6)[$&iq] gt vmid
  let ones = ones + vector(7)*0 + (vector(7) eq 0)*b0 + (vector(7) eq 1)*b1 + (vector(7) eq 2)*b2 + (vector(7) eq 3)*b3 + (vector(7) eq 4)*b4 + (vector(7) eq 5)*b5 + (vector(7) eq 6)*b6
  if (b1 gt b0) or (b2 gt b1) or (b3 gt b2) or (b4 gt b3) or (b5 gt b4) or (b6 gt b5)
    let thermometer = thermometer + 1
  end
  let s = s + 1
end
set linplot = $curplot
setplot $tranplot
let xs = {$linplot}.x
let ones = {$linplot}.ones
let thermometer = {$linplot}.thermometer

* TRIP POINTS
* x2 rises monotonically, so comparator j is high on the last ones[j] samples. Its trip
* lies between the last low and the first high sample, which must both be in window j.
let worst = 0
let slowest = 0
let margin = 0
let j = 0
while j lt 7
  let nflip = nsamples - ones[$&j]
  let wlow = floor((nflip - 1)/window)
  let whigh = floor(nflip/window)
  if (nflip lt 1) or (nflip ge nsamples) or (wlow ne j) or (whigh ne j)
    echo "error: comparator $&j has no trip inside its window (first high sample $&nflip)"
    let failed = 1
  else
    let below = nflip - 1
    let trip = (xs[$&below] + xs[$&nflip])/2
    let ideal = (j - 3)*0.8/7
    let worst = max(worst, abs(trip - ideal))
    let margin = max(margin, (xs[$&nflip] - xs[$&below])/2)

    * resolution in the cycles on either side of the trip
    let c = first + below
    while c le first + nflip
      let start = c*period
      let tpc = -1
      let tlatch = -1
      meas tran tpc when v(pc)=$&vmid rise=1 td=$&start
      meas tran tlatch when fall$&j=$&vmid fall=1 td=$&start
      if (tpc lt 0) or (tlatch lt tpc)
        echo "error: comparator $&j did not resolve in cycle $&c"
        let failed = 1
      else
        let slowest = max(slowest, tlatch - tpc)
      end
      let c = c + 1
    end

    * Q itself in the first high cycle
    let c = first + nflip
    let start = c*period
    let tpc = -1
    meas tran tpc when v(pc)=$&vmid rise=1 td=$&start
    let tq = -1
    meas tran tq when v(q$&j)=$&vmid rise=1 td=$&start
    if (tpc lt 0) or (tq lt tpc) or (tq gt tpc + period/2)
      echo "error: Q$&j did not rise in cycle $&c"
      let failed = 1
    else
      let slowest = max(slowest, tq - tpc)
    end
  end
  let j = j + 1
end

if failed eq 0
  let threshold_error_mv = worst*1e3
  let thermometer_errors = thermometer
  let resolve_ns = slowest*1e9
  let overdrive_mv = margin*1e3
  echo "threshold_error_mv = $&threshold_error_mv"
  echo "thermometer_errors = $&thermometer_errors"
  echo "resolve_ns = $&resolve_ns"
  echo "overdrive_mv = $&overdrive_mv"
end
.endc
.end
