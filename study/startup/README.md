# Start-up study of issue 18

Study helpers and variant netlists, not product. Each variant replaces the
start-up lines of `build/sky130/banba.spice` (build it first with `make all`)
by the device lines of `NAME.sp`; `*guess NET VALUE` lines give the benches
node guesses for the variant's nets. `stacks.sub`, typed out by `mkstack.tcl`, holds the two stacks the
variants use (forty 0.42/20 um pfets, and a sense copy of eight 20 um
segments).

    bash study/startup/run.sh NAME JOBS "BENCHES" [CORNER] [SAMPLES]
    bash study/startup/probe.sh NAME CORNER ramp|zero "nets" [step_us]
    bash study/startup/mcsum.sh study/startup/NAME/mc

`run.sh` writes the variant and copies of the bench decks, runs
`signoff sim --schematic` and prints a table per corner; `probe.sh` reruns
one start-up case of a finished run and prints node voltages over time;
`mcsum.sh` gives the slowest settle and the worst error of a Monte Carlo
run made with `signoff sim ... startup --samples 20 --corner ss_cold,ff_cold`.
The line bench copies that `run.sh` writes still hold the landed
start-up's nets in their rail checks, so the line bench of a variant is not
valid; the product benches of `integration.patch` are.

`integration.patch` is the start-up of the project's design review, round
five, built into `size`, the schematic, the benches and the tests. It is not
applied, because its DC has a second state in the slow zone. The figures of
each variant are in that round.

`cut.tcl` finds the block's DC states by cutting the loop at MN5's gate
(round five, finding 37):

    signoff sim signoff/banba_sky130.toml dc --schematic --samples 0 -j 8 --out RUN
    tclsh study/startup/cut.tcl RUN CORNER VDD [CELLS]

It prints each state (stable or not, its VREF and SD) and writes the sweep
to `RUN/cut/`. CELLS is a changed copy of `RUN/spec/dc/CORNER/cells.spice`:
the block without a start-up is that file without its start-up devices
(the lines of XCSU, XMSU, XMSC, XMSN, XMSI, XMSL, XMSB, XMSR, XMPR, XRSX,
XMST and XMSS, with the patch applied), and variant v32 is the patched
file with `XMSU SD NB VDD VDD pchain` changed to `XMSU SD VSS VDD VDD pchain`.
