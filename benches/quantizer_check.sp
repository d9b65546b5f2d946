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
* Windows of 15 levels around the thresholds (j - 3) x 0.8/7 V, at -20 -15 -11 -8 -5 -3
* -1 0 1 3 5 8 11 15 20 mV, so the steps are 1 mV near each threshold. The first seven
* windows hold the x2 common mode at the ladder midpoint. The last two repeat the lowest
* threshold with the common mode 30 mV below and above it. The outer trip points move
* most with the common mode, and comparator 6 mirrors comparator 0, so it is left out.
* Steps fall 600 ns into each cycle, in phase 2, and cycles 0 and 1 are start-up.
vxp x2ps 0 pwl(
+ 0.0000n 0.4185714 2162.5000n 0.4185714 2172.5000n 0.4210714 2943.7500n 0.4210714 2953.7500n 0.4230714 3725.0000n 0.4230714
+ 3735.0000n 0.4245714 4506.2500n 0.4245714 4516.2500n 0.4260714 5287.5000n 0.4260714 5297.5000n 0.4270714 6068.7500n 0.4270714
+ 6078.7500n 0.4280714 6850.0000n 0.4280714 6860.0000n 0.4285714 7631.2500n 0.4285714 7641.2500n 0.4290714 8412.5000n 0.4290714
+ 8422.5000n 0.4300714 9193.7500n 0.4300714 9203.7500n 0.4310714 9975.0000n 0.4310714 9985.0000n 0.4325714 10756.2500n 0.4325714
+ 10766.2500n 0.4340714 11537.5000n 0.4340714 11547.5000n 0.4360714 12318.7500n 0.4360714 12328.7500n 0.4385714 13100.0000n 0.4385714
+ 13110.0000n 0.4757143 13881.2500n 0.4757143 13891.2500n 0.4782143 14662.5000n 0.4782143 14672.5000n 0.4802143 15443.7500n 0.4802143
+ 15453.7500n 0.4817143 16225.0000n 0.4817143 16235.0000n 0.4832143 17006.2500n 0.4832143 17016.2500n 0.4842143 17787.5000n 0.4842143
+ 17797.5000n 0.4852143 18568.7500n 0.4852143 18578.7500n 0.4857143 19350.0000n 0.4857143 19360.0000n 0.4862143 20131.2500n 0.4862143
+ 20141.2500n 0.4872143 20912.5000n 0.4872143 20922.5000n 0.4882143 21693.7500n 0.4882143 21703.7500n 0.4897143 22475.0000n 0.4897143
+ 22485.0000n 0.4912143 23256.2500n 0.4912143 23266.2500n 0.4932143 24037.5000n 0.4932143 24047.5000n 0.4957143 24818.7500n 0.4957143
+ 24828.7500n 0.5328571 25600.0000n 0.5328571 25610.0000n 0.5353571 26381.2500n 0.5353571 26391.2500n 0.5373571 27162.5000n 0.5373571
+ 27172.5000n 0.5388571 27943.7500n 0.5388571 27953.7500n 0.5403571 28725.0000n 0.5403571 28735.0000n 0.5413571 29506.2500n 0.5413571
+ 29516.2500n 0.5423571 30287.5000n 0.5423571 30297.5000n 0.5428571 31068.7500n 0.5428571 31078.7500n 0.5433571 31850.0000n 0.5433571
+ 31860.0000n 0.5443571 32631.2500n 0.5443571 32641.2500n 0.5453571 33412.5000n 0.5453571 33422.5000n 0.5468571 34193.7500n 0.5468571
+ 34203.7500n 0.5483571 34975.0000n 0.5483571 34985.0000n 0.5503571 35756.2500n 0.5503571 35766.2500n 0.5528571 36537.5000n 0.5528571
+ 36547.5000n 0.5900000 37318.7500n 0.5900000 37328.7500n 0.5925000 38100.0000n 0.5925000 38110.0000n 0.5945000 38881.2500n 0.5945000
+ 38891.2500n 0.5960000 39662.5000n 0.5960000 39672.5000n 0.5975000 40443.7500n 0.5975000 40453.7500n 0.5985000 41225.0000n 0.5985000
+ 41235.0000n 0.5995000 42006.2500n 0.5995000 42016.2500n 0.6000000 42787.5000n 0.6000000 42797.5000n 0.6005000 43568.7500n 0.6005000
+ 43578.7500n 0.6015000 44350.0000n 0.6015000 44360.0000n 0.6025000 45131.2500n 0.6025000 45141.2500n 0.6040000 45912.5000n 0.6040000
+ 45922.5000n 0.6055000 46693.7500n 0.6055000 46703.7500n 0.6075000 47475.0000n 0.6075000 47485.0000n 0.6100000 48256.2500n 0.6100000
+ 48266.2500n 0.6471429 49037.5000n 0.6471429 49047.5000n 0.6496429 49818.7500n 0.6496429 49828.7500n 0.6516429 50600.0000n 0.6516429
+ 50610.0000n 0.6531429 51381.2500n 0.6531429 51391.2500n 0.6546429 52162.5000n 0.6546429 52172.5000n 0.6556429 52943.7500n 0.6556429
+ 52953.7500n 0.6566429 53725.0000n 0.6566429 53735.0000n 0.6571429 54506.2500n 0.6571429 54516.2500n 0.6576429 55287.5000n 0.6576429
+ 55297.5000n 0.6586429 56068.7500n 0.6586429 56078.7500n 0.6596429 56850.0000n 0.6596429 56860.0000n 0.6611429 57631.2500n 0.6611429
+ 57641.2500n 0.6626429 58412.5000n 0.6626429 58422.5000n 0.6646429 59193.7500n 0.6646429 59203.7500n 0.6671429 59975.0000n 0.6671429
+ 59985.0000n 0.7042857 60756.2500n 0.7042857 60766.2500n 0.7067857 61537.5000n 0.7067857 61547.5000n 0.7087857 62318.7500n 0.7087857
+ 62328.7500n 0.7102857 63100.0000n 0.7102857 63110.0000n 0.7117857 63881.2500n 0.7117857 63891.2500n 0.7127857 64662.5000n 0.7127857
+ 64672.5000n 0.7137857 65443.7500n 0.7137857 65453.7500n 0.7142857 66225.0000n 0.7142857 66235.0000n 0.7147857 67006.2500n 0.7147857
+ 67016.2500n 0.7157857 67787.5000n 0.7157857 67797.5000n 0.7167857 68568.7500n 0.7167857 68578.7500n 0.7182857 69350.0000n 0.7182857
+ 69360.0000n 0.7197857 70131.2500n 0.7197857 70141.2500n 0.7217857 70912.5000n 0.7217857 70922.5000n 0.7242857 71693.7500n 0.7242857
+ 71703.7500n 0.7614286 72475.0000n 0.7614286 72485.0000n 0.7639286 73256.2500n 0.7639286 73266.2500n 0.7659286 74037.5000n 0.7659286
+ 74047.5000n 0.7674286 74818.7500n 0.7674286 74828.7500n 0.7689286 75600.0000n 0.7689286 75610.0000n 0.7699286 76381.2500n 0.7699286
+ 76391.2500n 0.7709286 77162.5000n 0.7709286 77172.5000n 0.7714286 77943.7500n 0.7714286 77953.7500n 0.7719286 78725.0000n 0.7719286
+ 78735.0000n 0.7729286 79506.2500n 0.7729286 79516.2500n 0.7739286 80287.5000n 0.7739286 80297.5000n 0.7754286 81068.7500n 0.7754286
+ 81078.7500n 0.7769286 81850.0000n 0.7769286 81860.0000n 0.7789286 82631.2500n 0.7789286 82641.2500n 0.7814286 83412.5000n 0.7814286
+ 83422.5000n 0.3885714 84193.7500n 0.3885714 84203.7500n 0.3910714 84975.0000n 0.3910714 84985.0000n 0.3930714 85756.2500n 0.3930714
+ 85766.2500n 0.3945714 86537.5000n 0.3945714 86547.5000n 0.3960714 87318.7500n 0.3960714 87328.7500n 0.3970714 88100.0000n 0.3970714
+ 88110.0000n 0.3980714 88881.2500n 0.3980714 88891.2500n 0.3985714 89662.5000n 0.3985714 89672.5000n 0.3990714 90443.7500n 0.3990714
+ 90453.7500n 0.4000714 91225.0000n 0.4000714 91235.0000n 0.4010714 92006.2500n 0.4010714 92016.2500n 0.4025714 92787.5000n 0.4025714
+ 92797.5000n 0.4040714 93568.7500n 0.4040714 93578.7500n 0.4060714 94350.0000n 0.4060714 94360.0000n 0.4085714 95131.2500n 0.4085714
+ 95141.2500n 0.4485714 95912.5000n 0.4485714 95922.5000n 0.4510714 96693.7500n 0.4510714 96703.7500n 0.4530714 97475.0000n 0.4530714
+ 97485.0000n 0.4545714 98256.2500n 0.4545714 98266.2500n 0.4560714 99037.5000n 0.4560714 99047.5000n 0.4570714 99818.7500n 0.4570714
+ 99828.7500n 0.4580714 100600.0000n 0.4580714 100610.0000n 0.4585714 101381.2500n 0.4585714 101391.2500n 0.4590714 102162.5000n 0.4590714
+ 102172.5000n 0.4600714 102943.7500n 0.4600714 102953.7500n 0.4610714 103725.0000n 0.4610714 103735.0000n 0.4625714 104506.2500n 0.4625714
+ 104516.2500n 0.4640714 105287.5000n 0.4640714 105297.5000n 0.4660714 106068.7500n 0.4660714 106078.7500n 0.4685714 )
vxn x2ns 0 pwl(
+ 0.0000n 0.7814286 2162.5000n 0.7814286 2172.5000n 0.7789286 2943.7500n 0.7789286 2953.7500n 0.7769286 3725.0000n 0.7769286
+ 3735.0000n 0.7754286 4506.2500n 0.7754286 4516.2500n 0.7739286 5287.5000n 0.7739286 5297.5000n 0.7729286 6068.7500n 0.7729286
+ 6078.7500n 0.7719286 6850.0000n 0.7719286 6860.0000n 0.7714286 7631.2500n 0.7714286 7641.2500n 0.7709286 8412.5000n 0.7709286
+ 8422.5000n 0.7699286 9193.7500n 0.7699286 9203.7500n 0.7689286 9975.0000n 0.7689286 9985.0000n 0.7674286 10756.2500n 0.7674286
+ 10766.2500n 0.7659286 11537.5000n 0.7659286 11547.5000n 0.7639286 12318.7500n 0.7639286 12328.7500n 0.7614286 13100.0000n 0.7614286
+ 13110.0000n 0.7242857 13881.2500n 0.7242857 13891.2500n 0.7217857 14662.5000n 0.7217857 14672.5000n 0.7197857 15443.7500n 0.7197857
+ 15453.7500n 0.7182857 16225.0000n 0.7182857 16235.0000n 0.7167857 17006.2500n 0.7167857 17016.2500n 0.7157857 17787.5000n 0.7157857
+ 17797.5000n 0.7147857 18568.7500n 0.7147857 18578.7500n 0.7142857 19350.0000n 0.7142857 19360.0000n 0.7137857 20131.2500n 0.7137857
+ 20141.2500n 0.7127857 20912.5000n 0.7127857 20922.5000n 0.7117857 21693.7500n 0.7117857 21703.7500n 0.7102857 22475.0000n 0.7102857
+ 22485.0000n 0.7087857 23256.2500n 0.7087857 23266.2500n 0.7067857 24037.5000n 0.7067857 24047.5000n 0.7042857 24818.7500n 0.7042857
+ 24828.7500n 0.6671429 25600.0000n 0.6671429 25610.0000n 0.6646429 26381.2500n 0.6646429 26391.2500n 0.6626429 27162.5000n 0.6626429
+ 27172.5000n 0.6611429 27943.7500n 0.6611429 27953.7500n 0.6596429 28725.0000n 0.6596429 28735.0000n 0.6586429 29506.2500n 0.6586429
+ 29516.2500n 0.6576429 30287.5000n 0.6576429 30297.5000n 0.6571429 31068.7500n 0.6571429 31078.7500n 0.6566429 31850.0000n 0.6566429
+ 31860.0000n 0.6556429 32631.2500n 0.6556429 32641.2500n 0.6546429 33412.5000n 0.6546429 33422.5000n 0.6531429 34193.7500n 0.6531429
+ 34203.7500n 0.6516429 34975.0000n 0.6516429 34985.0000n 0.6496429 35756.2500n 0.6496429 35766.2500n 0.6471429 36537.5000n 0.6471429
+ 36547.5000n 0.6100000 37318.7500n 0.6100000 37328.7500n 0.6075000 38100.0000n 0.6075000 38110.0000n 0.6055000 38881.2500n 0.6055000
+ 38891.2500n 0.6040000 39662.5000n 0.6040000 39672.5000n 0.6025000 40443.7500n 0.6025000 40453.7500n 0.6015000 41225.0000n 0.6015000
+ 41235.0000n 0.6005000 42006.2500n 0.6005000 42016.2500n 0.6000000 42787.5000n 0.6000000 42797.5000n 0.5995000 43568.7500n 0.5995000
+ 43578.7500n 0.5985000 44350.0000n 0.5985000 44360.0000n 0.5975000 45131.2500n 0.5975000 45141.2500n 0.5960000 45912.5000n 0.5960000
+ 45922.5000n 0.5945000 46693.7500n 0.5945000 46703.7500n 0.5925000 47475.0000n 0.5925000 47485.0000n 0.5900000 48256.2500n 0.5900000
+ 48266.2500n 0.5528571 49037.5000n 0.5528571 49047.5000n 0.5503571 49818.7500n 0.5503571 49828.7500n 0.5483571 50600.0000n 0.5483571
+ 50610.0000n 0.5468571 51381.2500n 0.5468571 51391.2500n 0.5453571 52162.5000n 0.5453571 52172.5000n 0.5443571 52943.7500n 0.5443571
+ 52953.7500n 0.5433571 53725.0000n 0.5433571 53735.0000n 0.5428571 54506.2500n 0.5428571 54516.2500n 0.5423571 55287.5000n 0.5423571
+ 55297.5000n 0.5413571 56068.7500n 0.5413571 56078.7500n 0.5403571 56850.0000n 0.5403571 56860.0000n 0.5388571 57631.2500n 0.5388571
+ 57641.2500n 0.5373571 58412.5000n 0.5373571 58422.5000n 0.5353571 59193.7500n 0.5353571 59203.7500n 0.5328571 59975.0000n 0.5328571
+ 59985.0000n 0.4957143 60756.2500n 0.4957143 60766.2500n 0.4932143 61537.5000n 0.4932143 61547.5000n 0.4912143 62318.7500n 0.4912143
+ 62328.7500n 0.4897143 63100.0000n 0.4897143 63110.0000n 0.4882143 63881.2500n 0.4882143 63891.2500n 0.4872143 64662.5000n 0.4872143
+ 64672.5000n 0.4862143 65443.7500n 0.4862143 65453.7500n 0.4857143 66225.0000n 0.4857143 66235.0000n 0.4852143 67006.2500n 0.4852143
+ 67016.2500n 0.4842143 67787.5000n 0.4842143 67797.5000n 0.4832143 68568.7500n 0.4832143 68578.7500n 0.4817143 69350.0000n 0.4817143
+ 69360.0000n 0.4802143 70131.2500n 0.4802143 70141.2500n 0.4782143 70912.5000n 0.4782143 70922.5000n 0.4757143 71693.7500n 0.4757143
+ 71703.7500n 0.4385714 72475.0000n 0.4385714 72485.0000n 0.4360714 73256.2500n 0.4360714 73266.2500n 0.4340714 74037.5000n 0.4340714
+ 74047.5000n 0.4325714 74818.7500n 0.4325714 74828.7500n 0.4310714 75600.0000n 0.4310714 75610.0000n 0.4300714 76381.2500n 0.4300714
+ 76391.2500n 0.4290714 77162.5000n 0.4290714 77172.5000n 0.4285714 77943.7500n 0.4285714 77953.7500n 0.4280714 78725.0000n 0.4280714
+ 78735.0000n 0.4270714 79506.2500n 0.4270714 79516.2500n 0.4260714 80287.5000n 0.4260714 80297.5000n 0.4245714 81068.7500n 0.4245714
+ 81078.7500n 0.4230714 81850.0000n 0.4230714 81860.0000n 0.4210714 82631.2500n 0.4210714 82641.2500n 0.4185714 83412.5000n 0.4185714
+ 83422.5000n 0.7514286 84193.7500n 0.7514286 84203.7500n 0.7489286 84975.0000n 0.7489286 84985.0000n 0.7469286 85756.2500n 0.7469286
+ 85766.2500n 0.7454286 86537.5000n 0.7454286 86547.5000n 0.7439286 87318.7500n 0.7439286 87328.7500n 0.7429286 88100.0000n 0.7429286
+ 88110.0000n 0.7419286 88881.2500n 0.7419286 88891.2500n 0.7414286 89662.5000n 0.7414286 89672.5000n 0.7409286 90443.7500n 0.7409286
+ 90453.7500n 0.7399286 91225.0000n 0.7399286 91235.0000n 0.7389286 92006.2500n 0.7389286 92016.2500n 0.7374286 92787.5000n 0.7374286
+ 92797.5000n 0.7359286 93568.7500n 0.7359286 93578.7500n 0.7339286 94350.0000n 0.7339286 94360.0000n 0.7314286 95131.2500n 0.7314286
+ 95141.2500n 0.8114286 95912.5000n 0.8114286 95922.5000n 0.8089286 96693.7500n 0.8089286 96703.7500n 0.8069286 97475.0000n 0.8069286
+ 97485.0000n 0.8054286 98256.2500n 0.8054286 98266.2500n 0.8039286 99037.5000n 0.8039286 99047.5000n 0.8029286 99818.7500n 0.8029286
+ 99828.7500n 0.8019286 100600.0000n 0.8019286 100610.0000n 0.8014286 101381.2500n 0.8014286 101391.2500n 0.8009286 102162.5000n 0.8009286
+ 102172.5000n 0.7999286 102943.7500n 0.7999286 102953.7500n 0.7989286 103725.0000n 0.7989286 103735.0000n 0.7974286 104506.2500n 0.7974286
+ 104516.2500n 0.7959286 105287.5000n 0.7959286 105297.5000n 0.7939286 106068.7500n 0.7939286 106078.7500n 0.7914286 )

* X2 DRIVE
* Above its loop bandwidth ota2 drives x2 through about 10 kOhm, which sets how fast x2
* recovers from the resonator charge and the comparator kickback.
rxp x2ps x2p 10k
rxn x2ns x2n 10k
* integrator output capacitance, 0.35 pF
xcxp x2p 0 cap_cmim w=15.3u l=15.3u
xcxn x2n 0 cap_cmim w=15.3u l=15.3u

* RESONATOR LOAD
* int1's 22 fF resonator capacitors sample the opposite x2 line in P1D, the edge on which
* PC rises, and return to VCM in P2D. The top plates sit at VCMI in both phases here.
* VCM follows the x2 common mode, which int2's CMFB sets from it.
vcm vcm 0 pwl(0.0000n 0.6000000 83412.5000n 0.6000000 83422.5000n 0.5700000 95131.2500n 0.5700000 95141.2500n 0.6300000)
vcmi vcmi 0 0.7
xcgp vcmi gbp cap_cmim w=3.83u l=3.83u
xmgxpn gbp p1d x2n 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmgxpp gbp p1db x2n vdda sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmgmpn gbp p2d vcm 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmgmpp gbp p2db vcm vdda sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xcgn vcmi gbn cap_cmim w=3.83u l=3.83u
xmgxnn gbn p1d x2p 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmgxnp gbn p1db x2p vdda sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmgmnn gbn p2d vcm 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmgmnp gbn p2db vcm vdda sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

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
tran 97.65625n 107.03125u 0 5n
rusage time
rusage traniter tranpoints
let supply = vecmax(v(vdda))
let vmid = 0.5*supply
let period = 781.25e-9
let nsamples = 135
let window = 15
let first = 2
let failed = 0
let failed_mid = 0

* WINDOWS
* comparator and x2 common mode of each window, offset from the ladder midpoint in mV.
* compose reads a minus sign after a value as a subtraction, so the offsets are built.
compose comparators values 0 1 2 3 4 5 6 0 0
compose segments values 0 0 0 0 0 0 0 1 2
let shifts = 30*(segments eq 2) - 30*(segments eq 1)
let nwindows = length(comparators)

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
let bits = vector(7*nsamples)*0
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
  let k = 7*s
  let bits[$&k] = b0
  let k = k + 1
  let bits[$&k] = b1
  let k = k + 1
  let bits[$&k] = b2
  let k = k + 1
  let bits[$&k] = b3
  let k = k + 1
  let bits[$&k] = b4
  let k = k + 1
  let bits[$&k] = b5
  let k = k + 1
  let bits[$&k] = b6
  if (b1 gt b0) or (b2 gt b1) or (b3 gt b2) or (b4 gt b3) or (b5 gt b4) or (b6 gt b5)
    let thermometer = thermometer + 1
  end
  let s = s + 1
end
set linplot = $curplot
setplot $tranplot
let xs = {$linplot}.x
let bits = {$linplot}.bits
let thermometer = {$linplot}.thermometer

* TRIP POINTS
* x2 rises through each window, so its comparator must be low on the first samples of
* the window and high on the rest. The trip lies between the last low and the first
* high sample.
let worst = 0
let worst_cm = 0
let slowest = 0
let margin = 0
let w = 0
while w lt nwindows
  let j = comparators[w]
  let common = shifts[w]
  let base = w*window
  let nones = 0
  let i = 0
  while i lt window
    let k = 7*(base + i) + j
    let nones = nones + bits[$&k]
    let i = i + 1
  end
  let nflip = window - nones
  let ordered = 1
  let i = 0
  while i lt window
    let k = 7*(base + i) + j
    if bits[$&k] ne (i ge nflip)
      let ordered = 0
    end
    let i = i + 1
  end
  if (nflip lt 1) or (nflip ge window) or (ordered eq 0)
    echo "error: comparator $&j has no trip inside its window at $&common mV (first high sample $&nflip of $&window)"
    let failed = 1
    if common eq 0
      let failed_mid = 1
    end
  else
    let below = base + nflip - 1
    let above = base + nflip
    let trip = (xs[$&below] + xs[$&above])/2
    let ideal = (j - 3)*0.8/7
    let error_mv = (trip - ideal)*1e3
    echo "comparator $&j at $&common mV: trip error $&error_mv mV"
    let worst_cm = max(worst_cm, abs(error_mv))
    if common eq 0
      let worst = max(worst, abs(error_mv))
      let margin = max(margin, (xs[$&above] - xs[$&below])/2)
    end

    * resolution in the cycles on either side of the trip
    let c = first + below
    while c le first + above
      let start = c*period
      let tpc = -1
      let tlatch = -1
      meas tran tpc when v(pc)=$&vmid rise=1 td=$&start
      meas tran tlatch when fall$&j=$&vmid fall=1 td=$&start
      if (tpc lt 0) or (tlatch lt tpc)
        echo "error: comparator $&j did not resolve in cycle $&c"
        let failed = 1
        if common eq 0
          let failed_mid = 1
        end
      else
        let slowest = max(slowest, tlatch - tpc)
      end
      let c = c + 1
    end

    * Q itself in the first high cycle
    let c = first + above
    let start = c*period
    let tpc = -1
    meas tran tpc when v(pc)=$&vmid rise=1 td=$&start
    let tq = -1
    meas tran tq when v(q$&j)=$&vmid rise=1 td=$&start
    if (tpc lt 0) or (tq lt tpc) or (tq gt tpc + period/2)
      echo "error: Q$&j did not rise in cycle $&c"
      let failed = 1
      if common eq 0
        let failed_mid = 1
      end
    else
      let slowest = max(slowest, tq - tpc)
    end
  end
  let w = w + 1
end

let thermometer_errors = thermometer
echo "thermometer_errors = $&thermometer_errors"
if failed_mid eq 0
  let threshold_error_mv = worst
  let overdrive_mv = margin*1e3
  echo "threshold_error_mv = $&threshold_error_mv"
  echo "overdrive_mv = $&overdrive_mv"
end
if failed eq 0
  let threshold_cm_error_mv = worst_cm
  let resolve_ns = slowest*1e9
  echo "threshold_cm_error_mv = $&threshold_cm_error_mv"
  echo "resolve_ns = $&resolve_ns"
end
.endc
.end
