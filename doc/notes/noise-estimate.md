# Input-referred noise estimate

ngspice has no periodic noise analysis, so input_uvrms is an estimate from .noise in the integrating phase plus computed kT/C. The network and the held operating point are those of the loop testbenches (int1 with ota1, int2 with ota2, the quantizer on x2). The holds are noiseless because they are no part of the circuit.

We take the differential noise at the summing nodes of int1. Charge on Ci follows the summing node through Cs and the top-plate parasitics, so each term is referred to the input by (Cs + Cp)/Cs. The testbench measures beta = Ci/(Ci + Cs + Cp) from the summing-node divider at 200 kHz and uses (1/beta - 1) x 20/7, because Ci is 20 units and Cs is 7.

| Term | Computation |
|---|---|
| kT/C of int1, both phases | 4kT/(Cs OSR) with Cs = 3.5 pF per side, OSR 32, T of the corner |
| OTA in band | summing-node noise from 10 Hz to 20 kHz, times (Cs + Cp)/Cs |
| OTA sampled | summing-node noise from 20 kHz to 100 MHz, times (Cs + Cp)/Cs, divided by sqrt(OSR) |
| input_uvrms | rss of the three |

The sampled term stands for the wideband noise frozen on Ci when the top-plate switch opens, spread evenly up to fs/2. It stops at 100 MHz, where the P2 switch and the summing-node capacitance cut the noise off. The noise of that switch is already in the kT/C term, so the sampled term counts it twice near its upper edge and leans high. The second integrator is not included (its share, shaped and divided by a1, is budgeted at 5 uV).

A one-point run at 1 MHz reads the nulling resistor's own contribution and the testbench prints no total if it is zero, which confirms that the kit's poly resistors are noisy in .noise.

## Results

Schematic, from `signoff sim signoff/ricta.toml noise --corner C` at each corner (int1_sc without its wire-load estimate, which is back in the committed schematic; there fast_cold gave 20.9 uV).

| Corner | kT/C (uV) | OTA in band (uV) | OTA sampled (uV) | input_uvrms (uV) | beta |
|---|---|---|---|---|---|
| tt | 12.2 | 7.9 | 17.2 | 22.5 | 0.733 |
| slow_hot | 13.3 | 9.5 | 19.6 | 25.5 | 0.734 |
| slow_cold | 11.2 | 7.3 | 19.9 | 24.0 | 0.734 |
| fast_cold | 11.2 | 6.6 | 15.7 | 20.4 | 0.732 |

The sampled OTA term is above its 12 uV budget line. The loads contribute about as much thermal noise as the input pair (their gm is close to the pair's), and the wideband tail of the second stage and the nulling resistor adds to it. The total stays under the 30 uV limit at every corner.
