# Current ladder of the kits

We repeat the current-ladder study of the reference thesis ("Matching Properties and Applications of Compatible Lateral Bipolar Transistors (CLBTs)", chapter 5) on the mismatch models of the two kits. A unit pair is simulated at each current from 1 nA to 10 uA and at three areas, and the sigma of dI/I of the pair is taken as in the thesis (section 3.3.1, equations 3.1 to 3.3), with the intended ratio equal to 1. The mirror holds both gates (or bases) at one voltage and the output at the input's voltage. For a bipolar pair the collector currents are compared.

Every figure below comes from the committed tables in `tables/`, written by `make tables` at commit 316b72e. That target runs `bin/mirlaw characterize -kit KIT -dev DEVICE -samples 200 -seed 1` for each device, and a second run at the same commit gave identical tables. The plots are drawn from the tables by `tclsh tools/plot_ladder.tcl`.

## Units

| Kit | Device | Unit | Areas |
|---|---|---|---|
| sky130A | pfet_g5v0d10v5, nfet_g5v0d10v5 | W/L 5/5 um | 1, 4, 16 (up to 20/20 um, inside the 20.2 um model limit) |
| sky130A | pnp_05v5 (W3p40L3p40) | one device, emitter 11.56 um2 | 1, 4, 16 separate devices |
| ihp-sg13g2 | sg13_hv_pmos, sg13_hv_nmos | W/L 5/5 um | 1, 4, 16 |
| ihp-sg13g2 | npn13G2 | one device, emitter 0.1152 um2 | 1, 4, 16 separate devices |

## The ladder

Sigma of dI/I of a unit pair (%), beside the thesis's transistor pairs (Table 5.6). MOS pairs are at WL = 100 um2 and bipolar pairs at one device per side.

| Pair | 1 nA | 10 nA | 100 nA | 1 uA | 10 uA |
|---|---|---|---|---|---|
| sky130A pfet_g5v0d10v5 | 3.34 | 3.16 | 2.71 | 1.37 | 0.418 |
| sky130A nfet_g5v0d10v5 | 2.19 | 2.04 | 2.08 | 1.37 | 0.488 |
| sky130A pnp_05v5 | 0.289 | 0.289 | 0.289 | 0.288 | 0.282 |
| ihp-sg13g2 sg13_hv_pmos | 1.82 | 1.70 | 1.15 | 0.498 | 0.180 |
| ihp-sg13g2 sg13_hv_nmos | 3.16 | 3.06 | 2.35 | 1.20 | 0.499 |
| ihp-sg13g2 npn13G2 | 14.4 | 14.4 | 14.4 | 14.4 | 14.4 |
| thesis nMOSFET | 1.12 | 1.08 | 0.777 | 0.370 | 0.152 |
| thesis CLBT | 5.18 | 4.84 | 4.17 | | |
| thesis CLBT as pMOSFET | 14.9 | 14.6 | 12.0 | 6.35 | 1.70 |
| thesis scaled pMOSFET | 5.07 | 4.95 | 4.07 | 2.16 | 0.576 |

![SKY130 ladder](ladder_sky130A.png)

![SG13G2 ladder](ladder_ihp-sg13g2.png)

## MOS devices level off in weak inversion

Both kits' MOS models level off below about 10 nA, as the thesis's MOS devices did. The pfet_g5v0d10v5 pair moves by 6 % from 10 nA to 1 nA (3.16 to 3.34 %), against 4 % for the thesis's nMOSFET pairs. The cause is the same as in the thesis (section 3.3.3). The SKY130 models carry mismatch on the threshold alone, so dI/I is gm/ID times the threshold offset, and gm/ID stops rising in weak inversion (20.5 /V at 1 nA, 19.3 /V at 10 nA for the pfet unit). The SG13G2 models add a mobility term (factuo) to the threshold.

The one place where a MOS model does not level off smoothly is the SKY130 nfet_g5v0d10v5. Its pair is worse at 100 nA than at 10 nA at every area (4.04 against 3.90 % at WL = 25 um2), because the model's gm/ID peaks at 100 nA (18.1 against 17.5 /V).

The threshold coefficients agree with the model cards. A(dV) of the pfet_g5v0d10v5 pair is 16.5 to 16.9 mV um from 1 nA to 1 uA, against sqrt(2) x 12 = 17.0 mV um from the card. The nfet_g5v0d10v5 gives 12.2 mV um against 11.6, and its model file adds the threshold term twice. The SG13G2 hv PMOS gives 6.7 to 6.9 mV um and the hv NMOS 10.3 mV um, against 6.4 and 9.9 mV um from their cards' threshold terms alone. All four rise by 2 to 18 % at 10 uA, where the pair leaves weak inversion.

## Bipolar devices do not follow the thesis's CLBTs

In the thesis the CLBT pairs grew worse as the current fell, from 4.17 % at 100 nA to 5.18 % at 1 nA, and had not levelled off at 1 nA. Neither kit's bipolar model does this for the collector current. The SKY130 pnp pair stays at 0.289 % from 1 nA to 1 uA and falls only to 0.282 % at 10 uA. The npn13G2 pair stays at 14.4 % at every current. The SKY130 model varies IS alone (0.216 % per device, 1.04 % um for a pair against the fitted 0.98 % um), and the SG13G2 model varies the emitter area alone (10 % per device).

The SKY130 pnp does show a low-current rise in dV at equal emitter current. A(dV) is 0.316 mV um at 1 uA and 0.397 mV um at 1 nA, and at 1 nA the law-of-area exponent is -0.25 instead of -0.5. The base current carries its own mismatch (through BF and ISE), and at 1 nA it is a larger part of the emitter current. This is the only point of either kit that leaves the law of area by more than 0.2 in the exponent, which is the band of the fit's own test. The exponents of all other points lie between -0.40 and -0.56.

For the design this means that the npn13G2 array of u = 16, whose Q2 devices run at about 8 nA each, gets no extra mismatch from its low current in simulation. Whether silicon adds some, as the thesis's CLBTs did, is outside what the models can tell.

## Self-test against the thesis

Before a table is written, the fit recomputes the thesis's area factor sqrt(1440/166) = 2.9453 and rebuilds the scaled pMOSFET table (Table 5.5) from the measured one (Table 5.4). Nineteen of the twenty cells agree within the printed rounding. The cell of chip 3 at 1 nA prints 3.56 %, where 10.8 / 2.9453 = 3.67 %. We hold it as a misprint of the thesis, and the self-test fails if any other cell disagrees or if this one starts to agree.

## Simulation speed

One ngspice process runs every sample of a device and re-parses the mismatch models with `mc_source` for each. `tclsh tools/bench_mc.tcl sky130A pfet_g5v0d10v5 20` at commit 316b72e, on an 8-core AMD EPYC with nothing else running, gave these figures for 20 samples of 5 currents and 3 areas.

| Method | Time | Samples per second |
|---|---|---|
| one process, `mc_source` per sample | 4.4 s | 4.54 |
| one ngspice launch per sample | 79.4 s | 0.25 |

Each launch reads the SKY130 model library afresh, and the single process is about 18 times faster.
