# mirlaw

mirlaw sizes one sub-1 V current-mode (Banba) bandgap reference by the law of area (Pelgrom) and proves the result on two open PDKs, SKY130 (`sky130A`) and IHP SG13G2 (`ihp-sg13g2`). The block runs from a 2.0 to 3.6 V supply. VREF is unbuffered, with a source resistance of about R3 (the resistor from VREF to VSS), so it may drive only a gate; any DC load moves it. Its matched parts are drawn by Magic Tcl procedures and judged by `signoff`.

`mirlaw characterize` fits the kits' mismatch models against 1/sqrt(WL), and `mirlaw size` sizes the block from those coefficients and hand equations. `bin/mirlaw help` lists the commands, and `bin/mirlaw help COMMAND` or `bin/mirlaw COMMAND -h` a command's options with their defaults; long runs print each step, deck and bench on stderr as they go. `mirlaw check` holds the prediction against Monte Carlo and against the block itself. On SKY130 the block's schematic is sized and meets the rows of the specification at every corner of the lock, except the three start-up rows. At ss_cold, ff_cold and ss_cold_2v0_rlow, and at the cold crossings named on signoff/pending (tt at 2.0 V and 27 C among them), the block never settles after power-up, so its other figures there describe an operating point that it does not reach. Of the project's own rows it misses the start-up peak and the start-up's idle current, and its loop reaches 8 kHz at all but one corner (each listed on signoff/pending). The stretch row psrr_1k is met at every corner (42.4 dB at worst, sf_hot_2v0_rlow, `signoff sim signoff/banba_sky130.toml psrr --schematic --samples 0` at commit 297ba87), and the test `psrr-schematic` holds it. Its two matched cells are laid out and signed off.

## Characterize

    bin/mirlaw characterize -kit sky130A -dev pfet_g5v0d10v5 -currents {1n 10n 100n 1u 10u} -areas {1 4 16}

For each area a unit pair is simulated under the kit's mismatch models, as a mirror (dI/I at equal gate or base voltage) and as an offset pair (dV at equal current). A MOS or resistor unit keeps its W/L as it grows, and a bipolar unit of area n is n separate devices. The fit at each current is sigma = A / sqrt(WL) through the origin, with the free-intercept line and the residual beside it. Options `-samples` (default 200) and `-seed` (default 1) fix the run, and `-out FILE` writes the table elsewhere than `tables/<kit>/<dev>.tcl`. Without `-currents` or `-areas` the device's own lists in `kits/` are used. The tables under `tables/` are the committed ones that `size` reads, each written by `make tables` from its device's own lists (the command above is that run for pfet_g5v0d10v5); a run that would replace one with other currents or areas says so on stderr before it starts, so give such a run `-out FILE`. Currents take SPICE's forms: a number with an optional scale (f p n u m k meg) and, after a scale, the unit A (8n, 8nA, 0.8u or 8e-9). The device-card tests read copies of the tables in `tests/fixtures/tables`, so a run of your own does not change them.

A list can be typed in braces as above, or quoted as one word (`-currents "1n 10n 100n 1u 10u"`). Each table begins with the command that wrote it, quoted for bash, so that line can be pasted to repeat the run.

Every option is checked before anything runs. A current must be a positive SPICE number (such as 10n) and appear once, at least two areas are needed, each a positive number and a whole device count for a bipolar unit, and `-samples` must be an integer of at least 2. The command then runs its self-test against the reference thesis, before any simulation, so a broken fit stops it at once.

`make tables` reruns characterize for every committed table at 200 samples.

| Table field | Unit |
|---|---|
| `didi` A, intercept, residual | % um (sigma of dI/I of a pair) |
| `dv` A, intercept, residual | mV um (sigma of dV of a pair) |
| `gm_id` | 1/V, of the area-1 unit under nominal models |
| point `area` | um2 (WL of one unit) |

## Running it

On a fresh machine with the kits under `$PDK_ROOT`, one command installs what is missing, builds the cells, runs the tests and signs off:

    .ci/run

The tests alone:

    make test

`make` builds the layouts into `build/sky130/`, and `make structure` runs the structure check on them. The last line of `make test` reads `N passed, N failed`.

## Size

    bin/mirlaw size -kit sky130A -spec spec/banba.tcl

`spec/banba.tcl` holds the targets per kit, read as data and never run (each kit's name and its entry of keys and values in braces; a bracket, a dollar sign, a backslash or a semicolon is refused with its line, as is a brace left open) (VREF, branch current, the 1:8 ratio, the target sigma of VREF, the area limit, the supply and temperature ranges). `size` works in these steps, each in its own file of `lib/`.

| Step | File | What it gives |
|---|---|---|
| hand design | `size.tcl`, `devices.tcl` | VBE(T) of one unit at its own PTAT current, so the zero-TC ratio RA/R0 from the secant over -40 to 125 C, the resistor values, the sheet resistances, and the tap ratio k from the pair's VSG at ss_cold |
| core deck | `core.tcl` | every sensitivity, from the core with kit devices and an ideal amplifier: 1 % steps of widths, lengths and IS, 1 mV of amplifier offset, and 1 mV in series with the gate of each mirror segment |
| law-of-area split | `size.tcl`, `split.tcl` | area per part for the target sigma, the mirror term summed over its segments' own weights, the load referred through its own gm/ID, for each mirror form (one to four 20 um segments) and load form (one to six segments) |
| headroom | `headroom.tcl`, `corners.tcl` | the chosen devices at their currents at 15 points (every corner of the lock at its own temperature and at -40 and 125 C, all at 2.0 V), held to the rules below |
| second stage and loop | `amplifier.tcl` | for each tail current from the largest: k again from the pair's VSG at that current, MPD's width for its current at tt and RS5 for its drop at MPD's highest current, MN5's width so that X sits at Y at tt, and a shorter or wider load where the pair's drains lack headroom; then C_X for the unity-gain frequency, R0 for the least box TC and R3 for VREF at tt, each choice judged by the `loop`, `tc` and `dc` benches at every corner |
| area estimate | `area.tcl` | one line per part at the densities of landed cells |
| writing | `write.tcl` | sizes, schematic attributes and cell netlists, only after every step has passed |

The headroom rules hold at every point. A rule just past its bound stops `size`.

| Rule | Bound |
|---|---|
| mirror VSG + MN5's VDSAT + RS5 drop + 0.15 V | at most 2.0 V |
| k VBE + pair VSG + tail VSD(sat) + 0.05 V | at most 2.0 V |
| VDS - VDSAT of every device of the core, amplifier and bias (a stack at its drain-side segment) | at least 50 mV |
| VDS - VDSAT of the start-up's sense and hysteresis copies at the trip point | at least 50 mV |
| MN5's VDS and the tail's VSD | at least 150 mV |
| the pair's VSD beside the higher of X and Y, less the larger of its VDSAT and five thermal voltages | at least 50 mV |

The second stage is accepted when the `loop` bench gives 50 degrees and 8 kHz at every corner of the lock, `tc` 25 ppm/C or less and `dc` 150 mV of MN5 VDS and tail VSD, all with C_X within the area limit. A stage that meets all but the frequency is kept only when no tail meets them all, and then the slowest corner is printed. Every corner must give every figure, so a bench that gives none at one corner fails the step. `size` prints each corner's start-up budget from the loop's unity-gain frequency, a release at 30 us with 30 % error and then linear settling to 1 %. MPD is one short device whose current is read from the point decks, and C_X is drawn in both MIM layers of the kit, counted at 2.8 fF/um2 of footprint.

`size` fails before writing anything when no form holds the headroom, when no second stage reaches 50 degrees and 25 ppm/C at every corner within the area limit, when the area estimate passes the limit, or when the predicted sigma misses the target by more than 2 %. `-out DIR` writes the files into DIR instead of the repository, and `-write 0` writes none of them, leaving only the runs in `build/size/<kit>/run-<process>-<count>/`, a new folder for each run, which size names on stderr as it starts; an earlier run's folder is never deleted. The spec's values, these options and the block's coefficient tables are checked before the first simulation, and a bad value is refused with its key and file. The committed files are held equal to a fresh run by the test `size-regenerates`. `-record FILE` writes every simulation result of the run to FILE, keyed by the SHA-256 of all that the simulation reads (a point deck with the kit's ngspice init file; a bench through signoff with its corners and every file of the tree, and for the loop bench its script, `lib/loop.tcl`, `lib/benches.tcl`, `lib/kits.tcl` and the kit file), and `-replay FILE` takes a result from FILE wherever its key is there and simulates the rest. `size-regenerates` replays `tests/cases/size_replay_sky130A.txt`, which `make size-record` writes from a full search, so that CI simulates only what changed since; the kit's model files and the tools are not part of the key, so the record is written again when either changes.

The block has one topology for both kits, drawn by hand in `xschem/banba.sch` with the bias, the error amplifier and the core from left to right and the start-up below. Each instance carries `W_sky130`, `L_sky130`, `W_sg13g2` and `L_sg13g2`, and `size` rewrites only the attributes of its kit, never the drawing. The symbols in `xschem/symbols/<kit>/` (typed out by `xschem/symbols.tcl`, with the supply marks `xschem/supply_vdd.sym` and `xschem/supply_vss.sym`) read only their own kit's pair, and the kit's `xschemrc` selects them. The SG13G2 sizes are placeholders until that kit is sized.

## Check

    bin/mirlaw check -kit sky130A -corners {tt ss ff} -mc 40 -seed 7
    bin/mirlaw check -kit sky130A -from build/signoff/banba_sky130

The first form runs the benches through `signoff sim` on the schematic at the lock's corners whose process is listed, into `build/check/<kit>/corners`, and `-mc` samples of the dc bench at tt with `-seed`, into `build/check/<kit>/mc`. signoff prints each figure against the specification. The second reads the samples that a `signoff run` left (its `report.json`, `spec/values.csv` and the log of each dc sample) and simulates no bench again. Both then print the tool's own proof and fail where a part fails.

| Part | Held to |
|---|---|
| `sigma_vref` | the predicted sigma(VREF) of `size` over the Monte Carlo sigma within 30 %, printed with the 95 % interval of the latter (chi-square, n - 1 degrees of freedom) |
| `sensitivities` | each sensitivity of the tool, from its own core deck and load deck on the recorded design, within 5 % of the block's response at tt to the physical source of the term: 1 mV in series with the gate of M1, M2 and each segment position of MP1, MP2, MP3, MN3 and MN4 (a fall of the device's threshold), +1 % on each resistor's length and the tool's IS step on Q1 |
| `zero_tc_ratio` | the hand design's RA/R0 within 5 % of the ratio of least box TC, from RA and RB swept together by `alterparam` in 0.5 % steps over +-5 % in one ngspice process, at 15 C steps from -40 to 125 C |

The design is read from `designs/<kit>.tcl`, which `size` writes. `-proofs` picks some of the parts, and `-pending FILE` reports a failed part that the file lists (as `mirlaw:proof:<kit>/<part>`) as open instead of failing. A missing run folder or report, a report without its dc samples, a garbled values file, a run that ended FAIL, a block that leaves the rails and an ngspice failure each fail the command. The decks run at a reltol of 1e-7, because the smallest terms move VREF by about 0.15 mV.

## Benches

The benches hold the block to the rows of the specification. signoff runs each of them at every corner of the lock, on the schematic until the block is laid out and on the extracted netlist after that.

| Bench | Analysis | Figures |
|---|---|---|
| `dc` | operating point | `vref`, `vref_err_pct` against 0.6 V, `idd_ua`, `mn5_vds_mv` (V(G) - V(S5)), `tail_vsd_mv` (VDD - V(T)), `startup_idle_na` (the start-up's current after release) |
| `tc` | one operating point per temperature, -40 to 125 C in 5 C steps | `tc_ppm` by the box method, (max - min) / (mean x 165 K) |
| `line` | one operating point per supply value, 2.0 to 3.6 V in 100 mV steps | `reg_mv_per_v`, (max - min) / 1.6 V |
| `loop` | two ac runs through a probe in net G | `pm_deg`, `gain_db` (at 0.01 Hz), `ugf_hz` |
| `psrr` | ac of 1 V on the supply, at 1 kHz | `psrr_1k_db` |
| `noise` | `.noise` at VREF, integrated from 0.1 to 10 Hz | `vn_uvrms` |
| `startup` | two transients of 200 us from every node at 0 V, one with the supply ramped in 10 us and one from the zero-current state with the supply up (ramped in 100 ns), 0.1 us maximum step | `t_settle_us`, the last time VREF leaves 1 % of the run's own operating point (a run still outside 1 % at 200 us reads 200, which does not tell a late settle from one that never comes); `zero_err_pct`, its error at 100 us; `vref_peak_v` |

The deck benches are xschem schematics in `xschem/benches/`, typed out by `xschem/benches/benches.tcl` from the control code in `lib/benches.tcl`; edit those and run the script again rather than editing a bench by hand.

Every operating point that a bench solves or linearises around is checked net by net: each net of the block must lie between -0.1 V and the supply plus 0.1 V, and the core must be in its real state. The kit's xhigh_po model turns to negative resistance at large voltages, so the solver can land on false solutions with nets far outside the rails. The core's state is read from node voltages alone, so that it holds on an extracted netlist: the drop across R0, V(B) - V(E2), must reach half of VT ln 8 at the run's temperature (26.9 mV at 27 C, where the real state drops about 54 mV), and the amplifier's inputs AT and BT must lie within 20 mV of each other. A band on VREF cannot tell the states apart, because a false low-current state sat at VREF 0.31 V while MP3 at half width is a real state at about 0.30 V, which must give its figure. A point that fails is solved again with gmin stepping down to 1e-15, then by source stepping alone, and a point that still fails gives no figure and ends the run with status 1. signoff runs ngspice under the kit's `hsa` compatibility mode, in which gmin stepping once ended on a false point (B at 3.19 V at ss_cold_2v0_rlow and 2.2 V) that source stepping did not. The line bench starts each point by gmin stepping rather than plain Newton, because a Newton start overflowed a resistor body at fs_cold_3v6_rhigh and 2.1 V, which ngspice reports as an error. The other benches start by plain Newton, which tc needs. ngspice's last resort, a transient that it reports as the operating point, is cut to 10 ps so that it fails with an error, because at its default of 10 us it ended on states that were no operating point but lay inside the rails. The node guesses of `tc` follow the temperature and those of `line` follow the supply, and every bench runs at a reltol of 1e-5. The runs behind this are in `doc/design_review.rst` (finding 20).

The loop is a `command` bench, `xschem/benches/loop.tcl`, because signoff puts the extracted netlist in place of the block and a deck cannot cut a net. The script reads the netlist that signoff hands it, splits net G into a drive side (NMOS drains and capacitor terminals, so MN5 and the start-up pull-down) and a load side (every PMOS terminal, so MPD's diode stays whole), and inserts a 0 V source and a current source between the two halves. Both ac runs go through one ngspice process, and Middlebrook's formula combines them, T = (Tv Ti - 1) / (Tv + Ti + 2). The script fails where G is missing, where a side of the cut is empty or a device on G has no side, where the operating point stays outside the rails or off the real state of the core, where the netlist lacks one of the nets B, E2, AT and BT that the core's guard reads, where ngspice reports an error, and where T is not a negative-feedback gain above 1 at low frequency. So far the script has run on the schematic netlist only, because the block is not laid out yet.

`startup` first solves its operating point by the guarded steps of `dc` and fails unless VREF there lies within 10 % of the design value, so a dead core or a wrong state gives no figure. Its node guesses follow the corner's temperature, because from the guesses at 0 C a mismatch sample at ss, -40 C and 2.0 V failed every solver step and ngspice's transient fallback then never returned. ngspice takes node guesses as initial values under `uic`, so the bench scales its guesses by a parameter that it sets to 0 before the transients. A step of the supply at zero time stopped ngspice on a timestep too small at two corners, so the zero-current case ramps the supply in 100 ns. The row `vref_peak` (at most 1.0 V) is a project row that gates nothing until the block is laid out, like `mn5_vds` and `tail_vsd`, and the test `startup-peak-schematic` holds the schematic to it. `dc` reads the start-up's idle current from the devices that draw it from the supply (the pull-up chain's top device, the sense copies MSC and MSH and the X charger), so it has a figure on the schematic only; the project row `startup_idle` (at most 50 nA) gates nothing, the test `startup-idle-schematic` holds the schematic to it, and `startup-idle-second-simulation` compares the figure at tt with a 0 V source in those devices' supply.

`psrr` and `noise` solve their operating point by the same guarded steps and keep the solver settings that gave it, so the ac and noise analyses linearise around that point. A noise figure that is not a positive number voids the run, because the kit can give a fully-on nfet_g5v0d10v5 negative thermal noise.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which is not part of this repository. It is run as

    signoff run signoff/banba_sky130.toml

and its last line decides. Only `SIGNOFF PASS` is signed off. While items remain on `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off. The locked specification is `signoff/banba_sky130.limits.toml` (and `signoff/banba_ihp.limits.toml` for SG13G2), and `signoff/pending` lists every row, cell and fault that is not built or not met yet.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `bjt_array` | E1 E2 VSS | 3x3 common-centroid block of `sky130_fd_pr__pnp_05v5_W3p40L3p40`, Q1 in the centre and Q2 in the eight cells around it, a ring of 16 dummies with every terminal on VSS, inside a closed p-tap guard ring |
| `mirror` | G A B VREF VDD | MP1, MP2 and MP3 (`sky130_fd_pr__pfet_g5v0d10v5`) as drain-sharing pairs of fingers in the palindromic order A B VREF VREF B A, filled row by row into rows stacked in one n-well inside one tap ring, so the three devices share one centroid in x and in y. Every row has a dummy at each end whose four terminals are on VDD and a VDD rail on an n-tap joined to the ring. Metal 3 lines beside the ring join the gate straps and each drain bus across the rows |

The sizes come from `mirlaw size` through `layout/sky130A_sizes.tcl`.

## Files

| Path | Contents |
|---|---|
| `layout/cells.tcl` | Magic procedures for both kits that place the kit's generated devices and draw rings, wiring and ports |
| `layout/sky130A.tcl` | SKY130 layout facts and provisional sizes |
| `netlist/cells.tcl` | generator of the cell schematics in `netlist/sky130A/` |
| `rules/structure.py` | KLayout check of dummies, active cells, guard ring and row ends, and of the mirror's centroid (each device's centroid of gate area within a tenth of the gate pitch of the centre in x, and a tenth of the row pitch in y) |
| `bin/mirlaw`, `lib/`, `kits/` | the tool, its Tcl package and the kit facts |
| `tables/` | coefficient tables written by `mirlaw characterize` |
| `spec/banba.tcl` | design targets per kit |
| `designs/<kit>.tcl` | the design that `size` chose, read by `check` |
| `xschem/` | the block's schematic, per-kit symbols, their generator and xschemrc, the benches and their generator |
| `lib/benches.tcl`, `lib/loop.tcl` | the benches' control code and the loop probe |
| `netlist/<kit>/` | per-kit cell netlists (`bjt_array`, `mirror`, `pstack`, `nstack` for the first-stage load, `cap_array` for C_X) typed out by `netlist/cells.tcl` |
| `tools/` | the short-run comparison, the Monte Carlo benchmark and the ladder plots |
| `doc/ladder.md` | the current-ladder study |
| `tests/` | tcltest suites, the generator of the test layouts (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/design_review.rst` | the project's table of review findings and their coverage |
