# P and N halves of the drawn first integrator

The capacitor array of int1_sc is point-symmetric about its centre, and every row outside it now is too. Each N row (unit switches, top-plate switches, CMFB switches and capacitors) is planned at the places of its P row with the N nets, then turned by 180 degrees about the array centre by `layout/int1.py`. The routing follows the same rule:

- P nets have their trunks at the right edge and their N twins at the left edge, in the mirrored places. The right-hand bank runs OUTP, SUMP, TPP, VINP, X2N, CRPO, CRPC from the array outward, then the shared nets, with the clocks well away from the summing nodes.
- Each upper half-channel is packed as its lower twin would be, in mirrored x and with twin names, so that both come out as mirror images. Twin half-channels get the same height.
- Shared nets of the switch rows (VSS, VDDA, VCM, VREFP, VREFN, ENI, ENIB, ENT, ENTB, P1D, P1DB, P2D, P2DB) have a trunk on each side. The two trunks are joined in one lower half-channel and in its mirror image, and every other track stops at the trunk of its own side.
- Shared nets that only the top-plate and CMFB rows use (VCMI, CMFB, VBN, TEST, P1, P1B, P2, P2B) keep a single trunk at the right, because a second full-height trunk would double their load.
- The test decode is split: the ENI half sits on the P side and the ENT half on the N side in the same places. The TESTB inverter stands outside the P run, and TESTB takes the last track of its channels, so it moves no other track.
- Trunks are at a 1.2 um pitch. At the 0.8 um track pitch two neighbouring full-height trunks coupled about 40 fF.

Only the decode and the one-trunk nets differ between the halves. In ota1, XM6 is turned so that the two output devices face each other across the channel between the load rows, and the trunks are in twin order around the shared nets.

## Cause

Before this change the N rows were turned in place about each device's own centre. In the unit switch rows the devices still sat in the mirrored columns, but their gate bars and bodies were at different heights from their P twins. The N top-plate and CMFB rows stayed at the right edge. All trunks shared one bank at the right in alphabetical order, so SUMN ran beside P2DB for the height of the array and P nets had other neighbours than their twins. The N resonator switches, at the far left, reached the bank through full-width tracks of X2P, P1D and P2DB.

## Results

The figures below are wiring capacitances of the extracted cells (Magic, capacitance only), as `python3 tools/pn_caps.py build/extracted/CELL.spice` prints them. Before is `make layout` at commit 1d4922a and after is `make layout` at commit 4c54341. Each entry gives the P net's figure, then its twin's. A twinned reference is taken on the twin's side, so OUTP to SUMP is compared with OUTN to SUMN.

| int1_sc pair | To | Before P / N (fF) | After P / N (fF) |
|---|---|---|---|
| SUMP / SUMN | total | 396.0 / 414.2 | 373.1 / 372.9 |
| SUMP / SUMN | VSS | 65.2 / 64.6 | 65.5 / 65.5 |
| SUMP / SUMN | P2DB | 2.1 / 25.9 | 0.0 / 0.0 |
| OUTP / OUTN | total | 477.4 / 399.9 | 399.0 / 397.9 |
| OUTP / OUTN | VSS | 224.8 / 158.2 | 199.7 / 199.9 |
| OUTP / OUTN | P1 | 34.5 / 4.6 | 0.1 / 0.0 |
| OUTP / OUTN | VCM | 0.5 / 2.7 | 0.2 / 0.2 |
| TPP / TPN | total | 96.0 / 88.4 | 86.1 / 85.8 |
| VINP / VINN | total | 107.2 / 94.2 | 91.9 / 91.9 |
| VINP / VINN | VSS | 28.0 / 11.9 | 11.9 / 11.9 |
| VINP / VINN | VCM | 18.5 / 1.0 | 17.4 / 17.4 |
| X2N / X2P | total | 62.1 / 86.9 | 51.3 / 51.3 |
| X2N / X2P | VSS | 28.1 / 45.1 | 23.1 / 23.1 |
| X2N / X2P | VCM | 0.2 / 16.9 | 0.2 / 0.2 |
| X2N / X2P | P2DB | 4.2 / 0.0 | 0.0 / 0.0 |
| GBP / GBN | total | 61.6 / 61.4 | 61.7 / 61.7 |
| CRPC / CRNC | total | 19.8 / 16.6 | 18.1 / 16.0 |
| CRPO / CRNO | total | 30.5 / 21.1 | 25.7 / 25.5 |
| BPP0 / BPN0 | total | 54.3 / 53.5 | 54.6 / 54.6 |
| BPP6 / BPN6 | total | 68.5 / 67.3 | 68.7 / 68.7 |

| ota1 pair | To | Before P / N (fF) | After P / N (fF) |
|---|---|---|---|
| OUTP / OUTN | total | 121.0 / 98.0 | 109.5 / 94.6 |
| OUTP / OUTN | VSS | 25.6 / 34.5 | 44.0 / 26.6 |
| OUTP / OUTN | x2 (x1 for OUTN) | 30.9 / 12.0 | 0.6 / 4.2 |
| INP / INN | x2 (x1 for INN) | 14.0 / 0.1 | 14.4 / 0.1 |
| x1 / x2 | total | 195.8 / 221.4 | 186.6 / 195.3 |
| zp / zn | total | 47.7 / 40.0 | 41.8 / 36.9 |
| sinkp / sinkn | OUTP (OUTN for sinkn) | 13.2 / 8.4 | 10.4 / 9.7 |

Of the 433 comparisons of int1_sc (the total and the coupling to VSS, VDDA, VCM, VCMI, the eight clocks and both summing nodes, for every pair), 15 were outside 5 % or 2 fF before and 1 is after. Of the 59 of ota1, 17 were outside and 11 are. Every BPPk and BPNk pair now agrees to 0.01 fF.

SUMP and SUMN now couple at most 0.04 fF to P2D or P2DB, so the charge at a P2D edge drops from about 31 fC on SUMN to under 0.1 fC on either side.

## Remaining differences

The symmetry test (`tests/test_layout_symmetry.py`) lists these as expected misses and reports them on every run:

- CRPC against CRNC, total 18.1 against 16.0 fF. CMFB and VBN have a single trunk at the right, so their tracks run beside CRPC toward the bank on the P side and away from CRNC on the N side (CMFB 4.4 against 1.9 fF, VBN 2.6 against 1.0 fF).
- ota1, eleven comparisons. The largest are OUTP and OUTN to VSS (44.0 against 26.6 fF), from the sink channel where OUTP lies next to the VSS track, and INP to x2 against INN to x1 (14.4 against 0.1 fF), where the top track of the pair drains meets the top track of the second pair's gates. Both need the track order of the ota1 channels reworked, which we have left for now.

## Costs

The extra trunks and their pitch make int1_sc 278 x 520 um (144,730 um2 in `signoff run signoff/int1.toml`) against 249 x 507 um (126,560 um2), and ota1 28,600 um2 against 27,969 um2. The shared nets carry more wiring (extracted, same runs as above):

| Net | Before (fF) | After (fF) |
|---|---|---|
| CMFB | 54 | 103 |
| VBN | 79 | 97 |
| VCM | 307 | 317 |
| VREFN | 128 | 184 |
| ENTB | 257 | 327 |
| P1 | 98 | 107 |
| P1B | 103 | 137 |
| P1D | 196 | 238 |
| P1DB | 109 | 169 |
| P2 | 95 | 94 |
| P2B | 101 | 118 |
| P2D | 104 | 145 |
| P2DB | 98 | 134 |

The summing nodes now see 65.5 fF to VSS, 131 fF between them and 154 fF to their outputs, where the wire estimate of the int1_sc schematic (65, 160 and 142 fF) was taken from the earlier drawing. The estimate is unchanged, and the modulator benches have not yet run on the new extraction.
