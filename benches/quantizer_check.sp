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
* Written by benches/staircase.py (generated; rerun it to change the levels).
* Windows of 15 levels around the thresholds (j - 3) x 0.8/9 V, at -20 -15 -11 -8 -5 -3
* -1 0 1 3 5 8 11 15 20 mV, so the steps are 1 mV near each threshold. The first seven
* windows hold the x2 common mode at the ladder midpoint. The last two repeat the lowest
* threshold with the common mode 30 mV below and above it. The outer trip points move
* most with the common mode, and comparator 6 mirrors comparator 0, so it is left out.
* Steps fall 600 ns into each cycle, in phase 2, and cycles 0 and 1 are start-up.
vxp x2ps 0 pwl(
+ 0.0000n 0.4566667 2162.5000n 0.4566667 2172.5000n 0.4591667 2943.7500n 0.4591667 2953.7500n 0.4611667 3725.0000n 0.4611667
+ 3735.0000n 0.4626667 4506.2500n 0.4626667 4516.2500n 0.4641667 5287.5000n 0.4641667 5297.5000n 0.4651667 6068.7500n 0.4651667
+ 6078.7500n 0.4661667 6850.0000n 0.4661667 6860.0000n 0.4666667 7631.2500n 0.4666667 7641.2500n 0.4671667 8412.5000n 0.4671667
+ 8422.5000n 0.4681667 9193.7500n 0.4681667 9203.7500n 0.4691667 9975.0000n 0.4691667 9985.0000n 0.4706667 10756.2500n 0.4706667
+ 10766.2500n 0.4721667 11537.5000n 0.4721667 11547.5000n 0.4741667 12318.7500n 0.4741667 12328.7500n 0.4766667 13100.0000n 0.4766667
+ 13110.0000n 0.5011111 13881.2500n 0.5011111 13891.2500n 0.5036111 14662.5000n 0.5036111 14672.5000n 0.5056111 15443.7500n 0.5056111
+ 15453.7500n 0.5071111 16225.0000n 0.5071111 16235.0000n 0.5086111 17006.2500n 0.5086111 17016.2500n 0.5096111 17787.5000n 0.5096111
+ 17797.5000n 0.5106111 18568.7500n 0.5106111 18578.7500n 0.5111111 19350.0000n 0.5111111 19360.0000n 0.5116111 20131.2500n 0.5116111
+ 20141.2500n 0.5126111 20912.5000n 0.5126111 20922.5000n 0.5136111 21693.7500n 0.5136111 21703.7500n 0.5151111 22475.0000n 0.5151111
+ 22485.0000n 0.5166111 23256.2500n 0.5166111 23266.2500n 0.5186111 24037.5000n 0.5186111 24047.5000n 0.5211111 24818.7500n 0.5211111
+ 24828.7500n 0.5455556 25600.0000n 0.5455556 25610.0000n 0.5480556 26381.2500n 0.5480556 26391.2500n 0.5500556 27162.5000n 0.5500556
+ 27172.5000n 0.5515556 27943.7500n 0.5515556 27953.7500n 0.5530556 28725.0000n 0.5530556 28735.0000n 0.5540556 29506.2500n 0.5540556
+ 29516.2500n 0.5550556 30287.5000n 0.5550556 30297.5000n 0.5555556 31068.7500n 0.5555556 31078.7500n 0.5560556 31850.0000n 0.5560556
+ 31860.0000n 0.5570556 32631.2500n 0.5570556 32641.2500n 0.5580556 33412.5000n 0.5580556 33422.5000n 0.5595556 34193.7500n 0.5595556
+ 34203.7500n 0.5610556 34975.0000n 0.5610556 34985.0000n 0.5630556 35756.2500n 0.5630556 35766.2500n 0.5655556 36537.5000n 0.5655556
+ 36547.5000n 0.5900000 37318.7500n 0.5900000 37328.7500n 0.5925000 38100.0000n 0.5925000 38110.0000n 0.5945000 38881.2500n 0.5945000
+ 38891.2500n 0.5960000 39662.5000n 0.5960000 39672.5000n 0.5975000 40443.7500n 0.5975000 40453.7500n 0.5985000 41225.0000n 0.5985000
+ 41235.0000n 0.5995000 42006.2500n 0.5995000 42016.2500n 0.6000000 42787.5000n 0.6000000 42797.5000n 0.6005000 43568.7500n 0.6005000
+ 43578.7500n 0.6015000 44350.0000n 0.6015000 44360.0000n 0.6025000 45131.2500n 0.6025000 45141.2500n 0.6040000 45912.5000n 0.6040000
+ 45922.5000n 0.6055000 46693.7500n 0.6055000 46703.7500n 0.6075000 47475.0000n 0.6075000 47485.0000n 0.6100000 48256.2500n 0.6100000
+ 48266.2500n 0.6344444 49037.5000n 0.6344444 49047.5000n 0.6369444 49818.7500n 0.6369444 49828.7500n 0.6389444 50600.0000n 0.6389444
+ 50610.0000n 0.6404444 51381.2500n 0.6404444 51391.2500n 0.6419444 52162.5000n 0.6419444 52172.5000n 0.6429444 52943.7500n 0.6429444
+ 52953.7500n 0.6439444 53725.0000n 0.6439444 53735.0000n 0.6444444 54506.2500n 0.6444444 54516.2500n 0.6449444 55287.5000n 0.6449444
+ 55297.5000n 0.6459444 56068.7500n 0.6459444 56078.7500n 0.6469444 56850.0000n 0.6469444 56860.0000n 0.6484444 57631.2500n 0.6484444
+ 57641.2500n 0.6499444 58412.5000n 0.6499444 58422.5000n 0.6519444 59193.7500n 0.6519444 59203.7500n 0.6544444 59975.0000n 0.6544444
+ 59985.0000n 0.6788889 60756.2500n 0.6788889 60766.2500n 0.6813889 61537.5000n 0.6813889 61547.5000n 0.6833889 62318.7500n 0.6833889
+ 62328.7500n 0.6848889 63100.0000n 0.6848889 63110.0000n 0.6863889 63881.2500n 0.6863889 63891.2500n 0.6873889 64662.5000n 0.6873889
+ 64672.5000n 0.6883889 65443.7500n 0.6883889 65453.7500n 0.6888889 66225.0000n 0.6888889 66235.0000n 0.6893889 67006.2500n 0.6893889
+ 67016.2500n 0.6903889 67787.5000n 0.6903889 67797.5000n 0.6913889 68568.7500n 0.6913889 68578.7500n 0.6928889 69350.0000n 0.6928889
+ 69360.0000n 0.6943889 70131.2500n 0.6943889 70141.2500n 0.6963889 70912.5000n 0.6963889 70922.5000n 0.6988889 71693.7500n 0.6988889
+ 71703.7500n 0.7233333 72475.0000n 0.7233333 72485.0000n 0.7258333 73256.2500n 0.7258333 73266.2500n 0.7278333 74037.5000n 0.7278333
+ 74047.5000n 0.7293333 74818.7500n 0.7293333 74828.7500n 0.7308333 75600.0000n 0.7308333 75610.0000n 0.7318333 76381.2500n 0.7318333
+ 76391.2500n 0.7328333 77162.5000n 0.7328333 77172.5000n 0.7333333 77943.7500n 0.7333333 77953.7500n 0.7338333 78725.0000n 0.7338333
+ 78735.0000n 0.7348333 79506.2500n 0.7348333 79516.2500n 0.7358333 80287.5000n 0.7358333 80297.5000n 0.7373333 81068.7500n 0.7373333
+ 81078.7500n 0.7388333 81850.0000n 0.7388333 81860.0000n 0.7408333 82631.2500n 0.7408333 82641.2500n 0.7433333 83412.5000n 0.7433333
+ 83422.5000n 0.4266667 84193.7500n 0.4266667 84203.7500n 0.4291667 84975.0000n 0.4291667 84985.0000n 0.4311667 85756.2500n 0.4311667
+ 85766.2500n 0.4326667 86537.5000n 0.4326667 86547.5000n 0.4341667 87318.7500n 0.4341667 87328.7500n 0.4351667 88100.0000n 0.4351667
+ 88110.0000n 0.4361667 88881.2500n 0.4361667 88891.2500n 0.4366667 89662.5000n 0.4366667 89672.5000n 0.4371667 90443.7500n 0.4371667
+ 90453.7500n 0.4381667 91225.0000n 0.4381667 91235.0000n 0.4391667 92006.2500n 0.4391667 92016.2500n 0.4406667 92787.5000n 0.4406667
+ 92797.5000n 0.4421667 93568.7500n 0.4421667 93578.7500n 0.4441667 94350.0000n 0.4441667 94360.0000n 0.4466667 95131.2500n 0.4466667
+ 95141.2500n 0.4866667 95912.5000n 0.4866667 95922.5000n 0.4891667 96693.7500n 0.4891667 96703.7500n 0.4911667 97475.0000n 0.4911667
+ 97485.0000n 0.4926667 98256.2500n 0.4926667 98266.2500n 0.4941667 99037.5000n 0.4941667 99047.5000n 0.4951667 99818.7500n 0.4951667
+ 99828.7500n 0.4961667 100600.0000n 0.4961667 100610.0000n 0.4966667 101381.2500n 0.4966667 101391.2500n 0.4971667 102162.5000n 0.4971667
+ 102172.5000n 0.4981667 102943.7500n 0.4981667 102953.7500n 0.4991667 103725.0000n 0.4991667 103735.0000n 0.5006667 104506.2500n 0.5006667
+ 104516.2500n 0.5021667 105287.5000n 0.5021667 105297.5000n 0.5041667 106068.7500n 0.5041667 106078.7500n 0.5066667 )
vxn x2ns 0 pwl(
+ 0.0000n 0.7433333 2162.5000n 0.7433333 2172.5000n 0.7408333 2943.7500n 0.7408333 2953.7500n 0.7388333 3725.0000n 0.7388333
+ 3735.0000n 0.7373333 4506.2500n 0.7373333 4516.2500n 0.7358333 5287.5000n 0.7358333 5297.5000n 0.7348333 6068.7500n 0.7348333
+ 6078.7500n 0.7338333 6850.0000n 0.7338333 6860.0000n 0.7333333 7631.2500n 0.7333333 7641.2500n 0.7328333 8412.5000n 0.7328333
+ 8422.5000n 0.7318333 9193.7500n 0.7318333 9203.7500n 0.7308333 9975.0000n 0.7308333 9985.0000n 0.7293333 10756.2500n 0.7293333
+ 10766.2500n 0.7278333 11537.5000n 0.7278333 11547.5000n 0.7258333 12318.7500n 0.7258333 12328.7500n 0.7233333 13100.0000n 0.7233333
+ 13110.0000n 0.6988889 13881.2500n 0.6988889 13891.2500n 0.6963889 14662.5000n 0.6963889 14672.5000n 0.6943889 15443.7500n 0.6943889
+ 15453.7500n 0.6928889 16225.0000n 0.6928889 16235.0000n 0.6913889 17006.2500n 0.6913889 17016.2500n 0.6903889 17787.5000n 0.6903889
+ 17797.5000n 0.6893889 18568.7500n 0.6893889 18578.7500n 0.6888889 19350.0000n 0.6888889 19360.0000n 0.6883889 20131.2500n 0.6883889
+ 20141.2500n 0.6873889 20912.5000n 0.6873889 20922.5000n 0.6863889 21693.7500n 0.6863889 21703.7500n 0.6848889 22475.0000n 0.6848889
+ 22485.0000n 0.6833889 23256.2500n 0.6833889 23266.2500n 0.6813889 24037.5000n 0.6813889 24047.5000n 0.6788889 24818.7500n 0.6788889
+ 24828.7500n 0.6544444 25600.0000n 0.6544444 25610.0000n 0.6519444 26381.2500n 0.6519444 26391.2500n 0.6499444 27162.5000n 0.6499444
+ 27172.5000n 0.6484444 27943.7500n 0.6484444 27953.7500n 0.6469444 28725.0000n 0.6469444 28735.0000n 0.6459444 29506.2500n 0.6459444
+ 29516.2500n 0.6449444 30287.5000n 0.6449444 30297.5000n 0.6444444 31068.7500n 0.6444444 31078.7500n 0.6439444 31850.0000n 0.6439444
+ 31860.0000n 0.6429444 32631.2500n 0.6429444 32641.2500n 0.6419444 33412.5000n 0.6419444 33422.5000n 0.6404444 34193.7500n 0.6404444
+ 34203.7500n 0.6389444 34975.0000n 0.6389444 34985.0000n 0.6369444 35756.2500n 0.6369444 35766.2500n 0.6344444 36537.5000n 0.6344444
+ 36547.5000n 0.6100000 37318.7500n 0.6100000 37328.7500n 0.6075000 38100.0000n 0.6075000 38110.0000n 0.6055000 38881.2500n 0.6055000
+ 38891.2500n 0.6040000 39662.5000n 0.6040000 39672.5000n 0.6025000 40443.7500n 0.6025000 40453.7500n 0.6015000 41225.0000n 0.6015000
+ 41235.0000n 0.6005000 42006.2500n 0.6005000 42016.2500n 0.6000000 42787.5000n 0.6000000 42797.5000n 0.5995000 43568.7500n 0.5995000
+ 43578.7500n 0.5985000 44350.0000n 0.5985000 44360.0000n 0.5975000 45131.2500n 0.5975000 45141.2500n 0.5960000 45912.5000n 0.5960000
+ 45922.5000n 0.5945000 46693.7500n 0.5945000 46703.7500n 0.5925000 47475.0000n 0.5925000 47485.0000n 0.5900000 48256.2500n 0.5900000
+ 48266.2500n 0.5655556 49037.5000n 0.5655556 49047.5000n 0.5630556 49818.7500n 0.5630556 49828.7500n 0.5610556 50600.0000n 0.5610556
+ 50610.0000n 0.5595556 51381.2500n 0.5595556 51391.2500n 0.5580556 52162.5000n 0.5580556 52172.5000n 0.5570556 52943.7500n 0.5570556
+ 52953.7500n 0.5560556 53725.0000n 0.5560556 53735.0000n 0.5555556 54506.2500n 0.5555556 54516.2500n 0.5550556 55287.5000n 0.5550556
+ 55297.5000n 0.5540556 56068.7500n 0.5540556 56078.7500n 0.5530556 56850.0000n 0.5530556 56860.0000n 0.5515556 57631.2500n 0.5515556
+ 57641.2500n 0.5500556 58412.5000n 0.5500556 58422.5000n 0.5480556 59193.7500n 0.5480556 59203.7500n 0.5455556 59975.0000n 0.5455556
+ 59985.0000n 0.5211111 60756.2500n 0.5211111 60766.2500n 0.5186111 61537.5000n 0.5186111 61547.5000n 0.5166111 62318.7500n 0.5166111
+ 62328.7500n 0.5151111 63100.0000n 0.5151111 63110.0000n 0.5136111 63881.2500n 0.5136111 63891.2500n 0.5126111 64662.5000n 0.5126111
+ 64672.5000n 0.5116111 65443.7500n 0.5116111 65453.7500n 0.5111111 66225.0000n 0.5111111 66235.0000n 0.5106111 67006.2500n 0.5106111
+ 67016.2500n 0.5096111 67787.5000n 0.5096111 67797.5000n 0.5086111 68568.7500n 0.5086111 68578.7500n 0.5071111 69350.0000n 0.5071111
+ 69360.0000n 0.5056111 70131.2500n 0.5056111 70141.2500n 0.5036111 70912.5000n 0.5036111 70922.5000n 0.5011111 71693.7500n 0.5011111
+ 71703.7500n 0.4766667 72475.0000n 0.4766667 72485.0000n 0.4741667 73256.2500n 0.4741667 73266.2500n 0.4721667 74037.5000n 0.4721667
+ 74047.5000n 0.4706667 74818.7500n 0.4706667 74828.7500n 0.4691667 75600.0000n 0.4691667 75610.0000n 0.4681667 76381.2500n 0.4681667
+ 76391.2500n 0.4671667 77162.5000n 0.4671667 77172.5000n 0.4666667 77943.7500n 0.4666667 77953.7500n 0.4661667 78725.0000n 0.4661667
+ 78735.0000n 0.4651667 79506.2500n 0.4651667 79516.2500n 0.4641667 80287.5000n 0.4641667 80297.5000n 0.4626667 81068.7500n 0.4626667
+ 81078.7500n 0.4611667 81850.0000n 0.4611667 81860.0000n 0.4591667 82631.2500n 0.4591667 82641.2500n 0.4566667 83412.5000n 0.4566667
+ 83422.5000n 0.7133333 84193.7500n 0.7133333 84203.7500n 0.7108333 84975.0000n 0.7108333 84985.0000n 0.7088333 85756.2500n 0.7088333
+ 85766.2500n 0.7073333 86537.5000n 0.7073333 86547.5000n 0.7058333 87318.7500n 0.7058333 87328.7500n 0.7048333 88100.0000n 0.7048333
+ 88110.0000n 0.7038333 88881.2500n 0.7038333 88891.2500n 0.7033333 89662.5000n 0.7033333 89672.5000n 0.7028333 90443.7500n 0.7028333
+ 90453.7500n 0.7018333 91225.0000n 0.7018333 91235.0000n 0.7008333 92006.2500n 0.7008333 92016.2500n 0.6993333 92787.5000n 0.6993333
+ 92797.5000n 0.6978333 93568.7500n 0.6978333 93578.7500n 0.6958333 94350.0000n 0.6958333 94360.0000n 0.6933333 95131.2500n 0.6933333
+ 95141.2500n 0.7733333 95912.5000n 0.7733333 95922.5000n 0.7708333 96693.7500n 0.7708333 96703.7500n 0.7688333 97475.0000n 0.7688333
+ 97485.0000n 0.7673333 98256.2500n 0.7673333 98266.2500n 0.7658333 99037.5000n 0.7658333 99047.5000n 0.7648333 99818.7500n 0.7648333
+ 99828.7500n 0.7638333 100600.0000n 0.7638333 100610.0000n 0.7633333 101381.2500n 0.7633333 101391.2500n 0.7628333 102162.5000n 0.7628333
+ 102172.5000n 0.7618333 102943.7500n 0.7618333 102953.7500n 0.7608333 103725.0000n 0.7608333 103735.0000n 0.7593333 104506.2500n 0.7593333
+ 104516.2500n 0.7578333 105287.5000n 0.7578333 105297.5000n 0.7558333 106068.7500n 0.7558333 106078.7500n 0.7533333 )

* X2 DRIVE
* Above its loop bandwidth ota2 drives x2 through about 10 kOhm, which sets how fast x2
* recovers from the resonator charge and the comparator kickback.
rxp x2ps x2p 10k
rxn x2ns x2n 10k
* integrator output capacitance, Ci2 = 0.45 pF
xcxp x2p 0 cap_cmim w=17.32u l=17.32u
xcxn x2n 0 cap_cmim w=17.32u l=17.32u

* RESONATOR LOAD
* int1's 28.3 fF resonator capacitors sample the opposite x2 line in P1D, the edge on which
* PC rises, and return to VCM in P2D. The top plates sit at VCMI in both phases here.
* VCM follows the x2 common mode, which int2's CMFB sets from it.
vcm vcm 0 pwl(0.0000n 0.6000000 83412.5000n 0.6000000 83422.5000n 0.5700000 95131.2500n 0.5700000 95141.2500n 0.6300000)
vcmi vcmi 0 0.7
xcgp vcmi gbp cap_cmim w=4.34u l=4.34u
xmgxpn gbp p1d x2n 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmgxpp gbp p1db x2n vdda sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmgmpn gbp p2d vcm 0 sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmgmpp gbp p2db vcm vdda sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xcgn vcmi gbn cap_cmim w=4.34u l=4.34u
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
    let ideal = (j - 3)*0.8/9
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
