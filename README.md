# mirlaw

mirlaw sizes one sub-1 V current-mode (Banba) bandgap reference by the law of area (Pelgrom) and proves the result on two open PDKs, SKY130 (`sky130A`) and IHP SG13G2 (`ihp-sg13g2`). The block runs from a 2.0 to 3.6 V supply. Its matched parts are drawn by Magic Tcl procedures and judged by `signoff`.

`mirlaw characterize` fits the kits' mismatch models against 1/sqrt(WL). Two further commands are planned: `mirlaw size` will size the block from those coefficients and hand equations, and `mirlaw check` will hold the prediction against Monte Carlo. The first pair of SKY130 cells exists with its schematics, a structure check and the sign-off configuration.

## Characterize

    bin/mirlaw characterize -kit sky130A -dev pfet_g5v0d10v5 -currents {1n 10n 100n 1u 10u} -areas {1 4 16}

For each area a unit pair is simulated under the kit's mismatch models, as a mirror (dI/I at equal gate or base voltage) and as an offset pair (dV at equal current). A MOS or resistor unit keeps its W/L as it grows, and a bipolar unit of area n is n separate devices. The fit at each current is sigma = A / sqrt(WL) through the origin, with the free-intercept line and the residual beside it. Options `-samples` (default 200) and `-seed` (default 1) fix the run, and `-out` writes the table elsewhere than `tables/<kit>/<dev>.tcl`. Before it writes a table, the command reruns its self-test against the reference thesis. `make tables` regenerates every committed table, and the kits and devices are listed in `kits/`.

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

## Sign-off

The project needs `signoff`, the machine's sign-off command, which is not part of this repository. It is run as

    signoff run signoff/banba_sky130.toml

and its last line decides. Only `SIGNOFF PASS` is signed off. While items remain on `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off. The locked specification is `signoff/banba_sky130.limits.toml` (and `signoff/banba_ihp.limits.toml` for SG13G2), and `signoff/pending` lists every row, cell and fault that is not built or not met yet.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `bjt_array` | E1 E2 VSS | 3x3 common-centroid block of `sky130_fd_pr__pnp_05v5_W3p40L3p40`, Q1 in the centre and Q2 in the eight cells around it, a ring of 16 dummies with every terminal on VSS, inside a closed p-tap guard ring |
| `mirror` | G A B VREF VDD | MP1, MP2 and MP3 (`sky130_fd_pr__pfet_g5v0d10v5`) interdigitated in one row as A B VREF VREF B A pairs of fingers, with a dummy at each end whose four terminals are on VDD, in one n-well inside its own tap ring |

Until `mirlaw size` sets them, the sizes are the provisional ones in `layout/sky130A.tcl`: MP1 to MP3 are W/L = 20/20 um each, as four fingers of 5/20 um, and each bipolar cell holds one device.

## Files

| Path | Contents |
|---|---|
| `layout/cells.tcl` | Magic procedures for both kits that place the kit's generated devices and draw rings, wiring and ports |
| `layout/sky130A.tcl` | SKY130 layout facts and provisional sizes |
| `netlist/cells.tcl` | generator of the cell schematics in `netlist/sky130A/` |
| `rules/structure.py` | KLayout check of dummies, active cells, guard ring and row ends |
| `bin/mirlaw`, `lib/`, `kits/` | the tool, its Tcl package and the kit facts |
| `tables/` | coefficient tables written by `mirlaw characterize` |
| `tools/` | the short-run comparison, the Monte Carlo benchmark and the ladder plots |
| `doc/ladder.md` | the current-ladder study |
| `tests/` | tcltest suites, the generator of the test layouts (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/design_review.rst` | the project's table of review findings and their coverage |
