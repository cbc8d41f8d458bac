=============
Design review
=============

The design document (Banba reference and the mirlaw sizing tool) was reviewed before any design work. A first round covered ordinary operation, limits and mode changes, and the budgets (findings 1 to 11). Finding 12 came up after that round. The amplifier then changed to one two-stage topology for both kits, and a second round on the changed design gave findings 13 to 17. After the first sized SKY130 block was measured, a third round gave findings 18 to 23, and studies of its start-up gave a fourth round, findings 24 to 31. Findings 24 to 30 are carried in round four below. Finding 31 and the project's own start-up study (findings 32 to 37) are carried in round five. Finding 11 was rejected. No limit of the specification was eased by any fix.

The numbering, failing cases and severities are those of the design review (Design review of the plan). The fixes are in the design document itself.

Five build steps exist so far. ``signoff run signoff/banba_sky130.toml`` takes the SKY130 cells ``bjt_array`` and ``mirror`` through drc, lvs and pex, and ``make test`` runs the layout structure check ``rules/structure.py``, the tests of ``mirlaw characterize`` and ``mirlaw size``, and the tests of the benches. The ``dc``, ``tc``, ``line``, ``loop``, ``psrr`` and ``noise`` benches hold the SKY130 schematic of the block to its rows at the nine corners of the lock. ``mirlaw check -from`` reads the sign-off run's samples and holds the tool's prediction against them and against the block. The configuration plants the faults ``guard_ring_removed``, ``emitter_dropped``, ``fit_sqrt_area`` and ``check_fixed_width``. Where a row below says "not built yet", the part named after it will carry the test.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 28 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - Mismatch sensitivities wrong, tap and load terms missing
     - MP2 against MP1 enters with -1.55 (design document 0.46), RB and the tap segments are unlisted and the first-stage load offset is missing, and with them ``size`` predicts 0.6 to 0.9 % where the Monte Carlo gives 1.1 to 1.5 %.
     - high
     - ``size`` takes every sensitivity from a core deck with kit devices, one source perturbed at a time. The budget lists all sources, the amplifier load included.
     - Closed on the SKY130 schematic. The size tests ``size-sensitivity-*`` hold each of the fourteen sensitivities of the tool's core deck (with the tool's own amplifier and perturbation list, ``size-amplifier-bounds`` and ``size-perturbations-cover``) within 5 % of a hand solution of an ideal core. ``size-kit-core-point`` and ``size-kit-core-sensitivities`` run the core with kit devices against hand figures. ``mirlaw check`` (part ``sensitivities``) holds every term, the load's twelve segment terms among them, within 5 % of the block's own response at tt: all 33 lie within 0.5 % below and 3.3 % above it. Tests: ``check-missing-term`` (a copy of the tool without MN4's load term fails on that term) and the fault ``check_fixed_width``.
   * - 2
     - Resistive taps cost more area than the SKY130 block has
     - Holding the tap term to 0.3 % at k = 0.5 takes about 25,000 um2 of res_xhigh_po per divider, and the SKY130 block comes to about 57,000 um2 before wiring.
     - high
     - k is kept as close to 1 as the input range allows, because the tap cost grows as (1 - k)/k. SG13G2 uses the hv PMOS pair at k = 1. SKY130 uses the thick PMOS pair at k of about 0.85, which costs about 4,500 um2 per divider. A native NMOS pair for SKY130 was dropped because it leaves its drain only 0.11 V at ss_cold.
     - In part. ``size`` picks k from the input range at ss_cold (0.89 on SKY130) and fails before writing above 50,000 um2 (test ``area-limit-just-past``). The ``dc`` bench holds vref_sub1v on the schematic at ss_cold. Not built yet: the area row on a layout, and the ``line`` bench.
   * - 3
     - SKY130 thick MOS has no model above L = 20.2 um
     - ``pfet_g5v0d10v5`` at L = 40 um stops with "could not find a valid modelname", and the 50/20 stacks that meet the mirror lines put about 53 pF on G (pole near 7 kHz, about 175 us to settle).
     - high
     - Lmax is a kit fact. A long mirror is either a series stack of segments of 20 um or less, drawn alike in schematic and layout, or a source-degenerated device. ``size`` picks the cheaper form that holds the G pole above 17 kHz at ss_cold. The SKY130 characterize unit keeps L at 5 um or less so that areas up to 16 stay in the model.
     - In part. The characterize tests ``deck-mos-scaling`` (a 5/5 um unit grows to 20/20 um at area 16) and ``deck-lmax`` (an area that needs L over 20.2 um is refused) in ``make test``. ``size`` draws the mirror as series stacks of 20 um segments and prints the G pole, and the mirror cell's lvs holds the stacked row. The ``loop`` bench reads the G pole's effect at every corner (73.6 degrees at ss_cold on the schematic). Not built yet: the ``startup`` bench at ss_cold, and the degenerated mirror form (pending row ``mirlaw:miss:size-mirror-degeneration``).
   * - 4
     - Parallel npn13G2 cannot share one schematic instance
     - Q1 and Q2 need 16 and 128 devices on SG13G2 but 1 and 8 on SKY130 under one instance name, and ``m=16`` shares one mismatch draw (sigma(VBE) 2.41 mV against 0.63 mV for 16 separate devices).
     - high
     - Parts whose device count differs by kit are per-kit subcircuits typed out by a committed script. Each device is a separate instance, and no subcircuit carries ``m=``.
     - In part. The SKY130 ``bjt_array`` schematic draws each of its 25 pnp (9 active, 16 dummies) as its own instance, and the lvs check of ``bjt_array`` holds the layout to it, which the ``emitter_dropped`` fault exercises. The characterize tests ``deck-bipolar-separate`` (a bipolar unit of area 4 is four instances, no ``m`` or Nx) and ``card-bipolar-area`` (the committed pnp_05v5 and npn13G2 tables follow the law of area over 1, 4 and 16 devices) cover the shared draw. Not built yet: the script for the per-kit subcircuits of the block, and the SG13G2 array.
   * - 5
     - SG13G2 bipolar array fills the block
     - The 0.4 % bipolar line needs u of about 36, and 25 cells of 36 devices at 47.6 um2 come to about 42,800 um2 before anything else.
     - high
     - The dummy ring is one device deep around the 3x3 block of u-device cells (14 x 14 devices, about 9,300 um2 at u = 16). The SG13G2 budget gives the bipolar 0.6 % and the hv MOS less, and ``size`` checks its area estimate. ``characterize`` runs npn13G2 at the few nA per device that the array carries.
     - In part. The characterize test ``card-npn-few-na`` holds that the committed npn13G2 table carries 8 nA per device. Not built yet: the area row on SG13G2, and ``rules/structure.py`` on the SG13G2 ``bjt_array`` once it is drawn.
   * - 6
     - Start-up releases at the core's turning point
     - At ss, -40 C the core stops pulling itself up below about 0.48 uA, and with MP2 0.33 % above MP1 the amplifier reads "current too high" for every VREF below 0.29 V, so a start-up that releases at half of VREF lets the part fall back or chatter.
     - high
     - The start-up senses the core current through a copy on G against a sink of about 0.7 times the design current, with hysteresis. The zero_state_mc row holds each of 20 mismatch samples at ss_cold and ff_cold to the zero-state limit.
     - Open. The ``startup`` bench and the zero_state_mc row run (20 samples at ss_cold and ff_cold), but the start-up circuit is not redesigned and misses startup_time at six of the nine corners (``signoff/pending``). The start-up never settles at the cold crossings named on ``signoff/pending``.
   * - 7
     - The 30 % proof at 40 samples cannot tell right from wrong
     - At 40 samples the Monte Carlo sigma lies within 0.78 to 1.22 of its true value (95 %). A predictor missing the amplifier term passes for 82 % of seeds, and a perfect one fails for 2 %.
     - medium
     - The 30 % band stays as required. ``check`` prints the 95 % interval of the Monte Carlo sigma beside the ratio and holds each sensitivity within 5 % of a deterministic perturbation of the real netlist. A fresh seed is drawn at each review.
     - Closed on the SKY130 schematic. ``mirlaw check`` prints the 95 % interval beside the ratio (0.541 to 0.848 % around a Monte Carlo sigma of 0.661 %, predicted 0.666 %) and holds each sensitivity within 5 % of a perturbation of the block. Tests: ``check-chi-square-table`` (23.654 and 58.120 at 39 degrees of freedom), ``check-bound-sigma``, ``check-bound-sigma-orders``, ``check-sigma-proof`` and the tests of finding 1. See also case 3 of the second review below.
   * - 8
     - CI exceeds 60 minutes on two cores
     - ``check --samples 40`` on 7 benches at 5 corners is 1,400 SKY130 decks (107 CPU-minutes of model parsing), 2 cores take four times as long as 8, and ``signoff sim`` empties the sign-off run's folder by default.
     - high
     - Monte Carlo runs only on the ``dc`` bench at tt. In CI ``check --from`` reads the samples that the sign-off run left, and a standalone ``check`` writes to ``build/check/<kit>``. The ratio sweep runs by alterparam in one ngspice process. The budget is 53 CPU-minutes (33 minutes on 2 cores).
     - In part. One whole ``.ci/run`` on a clean clone of commit 0d57071, pinned to two cores (``taskset -c 0,1``), took 1,200 s: the spec check 326 s (the start-up Monte Carlo included) and the faults 147 s of it, with ``mirlaw check -from`` and its ratio sweep after them. ``check`` writes its own runs to ``build/check/<kit>``. The SG13G2 lines of the budget are not measured, because that kit has no block yet.
   * - 9
     - KLayout LVS keeps shorted dummies
     - KLayout 0.30.8 with the SG13G2 deck keeps three all-VSS npn13G2 as one device and an all-VDD hv PMOS after ``purge``, and netgen keeps a MOS dummy tied only gate to source whose inner diffusion sits on a signal net.
     - medium
     - Every dummy is a tied-off instance in the schematic. A MOS dummy has all four terminals on one net, and each mirror row ends on a source diffusion.
     - The lvs check of ``bjt_array`` and ``mirror`` in ``signoff run signoff/banba_sky130.toml``, whose schematics draw every dummy as a tied-off instance. The SG13G2 KLayout LVS target is not built yet.
   * - 10
     - Operating-point table contradicts the zero-TC ratio
     - RA = 1.3 MOhm is a ratio of 12 to R0 = 108 kOhm, while the zero-TC formula gives about 10.6 from the kit pnp (secant -1.91 mV/K at 0.5 uA), and the block built as tabled would show about 180 to 350 ppm/C.
     - low
     - RA is 1.15 MOhm from the kit slope, and ``size`` recomputes it.
     - In part. ``size`` takes RA/R0 from a simulated VBE secant (10.64 on SKY130 as this review first gave it at commit 953392c, from a ``size`` run of that commit whose design record was not kept; 10.749 in the design record ``designs/sky130A.tcl`` (``hand zero_tc``), as ``mirlaw size -kit sky130A -spec spec/banba.tcl`` has written it since commit f572af5), and the tc_box row is met on the schematic at every corner. ``mirlaw check`` (part ``zero_tc_ratio``) sweeps RA and RB together. In the CI run of commit 5c44c06 (``bin/mirlaw check -kit sky130A -from build/signoff/banba_sky130``) it found the least box TC, 19.17 ppm/C, at RA/R0 = 10.692, 0.5 % below the hand ratio of 10.749 and within 0.1 % of the block's own 10.696. An earlier run, at a design whose R0 ``size`` had set 3 % above its hand value, gave 10.433, 2.9 % below the hand ratio. Tests: ``check-sweep-parabola``, ``check-sweep-unequal`` and ``check-sweep-end``.
   * - 11
     - Spread row said to miss a shifted mean
     - The claim was that MP3 at half width moves every sample by about -50 % and that a 3sigma row, judging only the width, would pass it.
     - rejected
     - No change to the row. The "3sigma" statistic of signoff holds both mean - 3 sigma and mean + 3 sigma against min and max (signoff's help on the specification, the statistics list). A mean of -50 % therefore fails the -3 % to 3 % row. The design document now names MP3 as the halved device.
     - Not built yet. The ``half_width_mirror`` fault, which must turn vref_spread from pass to fail.
   * - 12
     - The loop probe cannot be inserted into an extracted block
     - signoff puts the extracted netlist in place of the block and lets a deck probe nets but not cut them, so a probe at G works on the schematic only and the phase_margin row could never be measured after extraction.
     - high
     - ``loop`` is a ``command`` bench. Its script splits net G of ``$SIGNOFF_NETLIST``, inserts a Tian probe between the two parts (DC unchanged) and runs both AC analyses. Where the cut falls is set by finding 16.
     - In part. The loop tests ``loop-one-pole`` and ``loop-two-pole`` (margin within 1 degree and unity-gain frequency within 2 % of a hand solution), ``loop-no-net``, ``loop-no-nmos``, ``loop-no-pmos`` and ``loop-nmos-gate`` (each must fail), and ``loop-block-second-cut`` (the block at tt cut at G and at MN5's gate reads the same loop gain, 34.972 dB both). The phase_margin row holds the schematic at seven corners (63.2 to 77.4 degrees) and gives no figure at the two low-resistor crossings, where the loop gain is below 1. Not built yet: the same row after extraction, which needs the block's layout.
   * - 13
     - The two-stage amplifier needs 100 to 150 pF at X on SKY130
     - At ss_cold with about 19 pF on G, a shunt C_X of 100 pF gives 44 degrees and 150 pF gives 52 degrees (50,000 to 75,000 um2 at 2 fF/um2), and a Miller capacitor from X to G gives only 10 to 17 degrees.
     - high
     - MN5 is source-degenerated to about 0.2 to 0.3 of MPD's transconductance, which brings C_X to about 10 to 15 pF. The Miller option is dropped. ``size`` computes C_X and counts its area, and the layout may place it over other cells.
     - In part. ``size`` computes C_X (11.6 pF on SKY130) and counts it in the area estimate. At the gm ratio of 1.15 that the ss_cold headroom left, the ``loop`` bench measures 63.2 to 77.4 degrees on the schematic at seven corners, so a ratio of 0.2 to 0.3 is no longer asked for (finding 18). Not built yet: the phase_margin row after extraction, and the area row. See also case 2 of the second review below.
   * - 14
     - Start-up from zero cannot charge X within 100 us
     - X starts at 0 V and must climb 0.86 V through C_X from a tail that is fed from G, which takes at least 0.86 V x 100 pF / 0.42 uA = 205 us, and at 2.0 V, ss, -40 C VREF swung between 0.41 and 1.0 V or sat near 0.45 V for 600 us.
     - high
     - While the core current is below the sink, the start-up also charges X toward a replica of MN5's gate voltage. C_X is sized so that X reaches its operating point within about 30 us.
     - Open. The ``startup`` bench runs at every corner, and the schematic still charges X through MSX toward its own gate less a threshold (``mirlaw:miss:startup-x-replica``). From every node at 0 V it settles within 100 us at three of the nine corners (``signoff/pending``).
   * - 15
     - The G-pole rule contradicts the current table
     - With 0.6 uA for amplifier and start-up and 0.5 uA of it in the pair, MPD gets at most 0.1 uA, and at gm/ID of 8.3 with 19 pF on G the pole sits at 7.4 kHz, below 17 kHz.
     - medium
     - MPD carries at least 0.25 uA per 19 pF on G, and the current table carries it (about 0.9 uA for amplifier and start-up, 3.9 uA in total at 27 C).
     - In part. ``size`` sets MPD to at least 0.25 uA per 19 pF on G (0.5 uA for 8.9 pF on SKY130, G pole 34 kHz at tt), and supply_current is met on the schematic at ss_hot and ff_hot. The ``loop`` bench gives 5.1 to 11.2 kHz of unity-gain frequency at the seven corners where the loop regulates. Not built yet: the ``startup`` bench.
   * - 16
     - The loop cut through MPD's diode misreads the margin
     - A cut at the gate terminals separates MPD's gate from its drain, and the bench then reads 101.5 dB and 65.5 kHz where a probe in MN5's drain reads 57.2 dB and 8.6 kHz, and about 90 degrees on loops whose true margin is 32 to 63 degrees.
     - medium
     - The cut separates the NMOS drain and capacitor terminals on G (MN5 and the start-up pull-down) from every PMOS terminal, and MPD's gate-drain tie stays whole.
     - The loop test ``loop-diode-inner``: a diode loop at 100 MHz inside an outer loop of 52.5 degrees. The bench's cut reads the outer margin within 1 degree, and a cut that moves the diode's drain to the drive side reads the diode's own 90 degrees. ``loop-sides`` holds the sorting of NMOS drains, capacitors and a stacked PMOS subcircuit.
   * - 17
     - Amplifier sensitivity twice too high, area not allocated by the law of area
     - At tt and k = 0.85, 1 mV in series with the amplifier input moves VREF by 1.185 %, about 1.0 % per mV at k = 1 rather than 2, and the wrong value would give the pair and load 60,600 um2 instead of about 15,400 um2.
     - medium
     - The budget table is corrected. ``size`` spends area by the law of area (A_i proportional to K_i, total (sum of K_i)^2 / sigma^2) and prints the split it chose.
     - In part. The size tests ``size-sensitivity-*`` (ideal core, each within 5 %), ``split-two-sources`` and ``split-two-sources-reversed`` (24 and 12 um2 of 36 um2 in either order). On the block, 1 mV on M1's gate moves VREF by -1.115 % against the tool's -1.130 % (``mirlaw check``, part ``sensitivities``).

   * - 18
     - RS5's drop and the mirror's gm/ID leave no headroom at ss_cold
     - MPD shares the mirror's VSG and so its gm/ID. At the G-pole rule's 8.1 /V and r = 0.25 the RS5 drop is 0.44 V, and the first headroom rule sums to 2.05 V at ss_cold, over the 2.0 V supply.
     - high
     - The first headroom rule computes the RS5 drop at every point from the r that ``size`` chose and MPD's gm/ID there. ``size`` trades r, C_X and the mirror form under it, and r = 0.2 to 0.3 is no longer asked for where the loop bench shows the margin.
     - In part. ``size`` evaluates the first rule at 15 points with the devices it chose (a point deck per point, with the core's current at that point), and the RS5 drop is that of the chosen RS5 at each point's current. Tests: ``headroom-mirror-stack`` (1 mV past the bound fails, 1 mV inside passes), ``headroom-mn5-vds``, ``headroom-against-block`` (the point deck's MN5 VDS at ss_cold against the ``dc`` bench on the block, within 10 %), ``headroom-rows-schematic`` (MN5's VDS at least 150 mV at every corner of the lock on the schematic) and ``mn5-headroom-ss-cold``, which now passes. The ``loop`` bench gives 50.1 to 67.7 degrees at every corner. Not built yet: the phase_margin row after extraction.
   * - 19
     - A start-up pull-down limited for a 1.0 V peak is too slow at ss_cold
     - With MPD at a quarter of the mirror, a 1.0 V peak caps the pull-down at 0.42 uA, G must fall about 1.33 V before release (61 us on 19 pF), and the G pole adds about 32 us, so the best case is 87 to 91 us.
     - high
     - MPD may carry more than its G-pole minimum, which raises the allowed pull-down current in proportion, and the limit tracks the supply. The extra current counts in the supply current.
     - Open. The ``startup`` bench and the project row ``vref_peak`` are built. The pull-down is not limited yet, and VREF peaks at up to 3.32 V (``startup-peak-schematic``, listed as ``mirlaw:miss:startup-peak-schematic``).
   * - 20
     - The rails check does not guard every bench's operating point
     - The start-up bench takes its own operating point as the reference of both figures, and the loop linearises around its own point, so a false solution makes a good circuit fail or gives the margin of no real state.
     - medium
     - Every operating point that a bench solves or linearises around is held net by net within the rails and solved again where it is not, or is taken from the guarded ``dc`` run.
     - In part. ``dc``, ``tc``, ``line``, ``psrr``, ``noise`` and ``loop`` hold each net of the block between -0.1 V and the supply plus 0.1 V and the core in its real state (finding 27, which replaced a band on VREF of half to one and a half times its design value) and solve again with gmin stepping down to 1e-15. Tests: ``bench-dc-rails-above`` and ``bench-dc-rails-below`` (0.05 V past a rail passes, 0.2 V fails), ``bench-tc-bad-point``, ``bench-line-rails``, ``bench-psrr-rails`` and ``loop-rails``. The ``startup`` bench solves its operating point by the same guarded steps and gives no figure unless VREF there lies within 10 % of the design value (tests ``bench-startup-dead`` and ``bench-startup-wrong-state``). On the resized block, two more kinds of false point appeared. ngspice's last resort, a transient that it reports as the operating point, ended after its default 10 us on states inside the rails that were no operating point (VREF 2.86 V at ss_cold_2v0_rlow and 3.34 V, and 0.395 V at fs, -40 C and 2.0 V, where the same deck from a plain Newton start gives 0.599 V), so the benches now cut it to 10 ps and it fails with an error. The ideal-amplifier core of ``size`` fell into its balanced state near zero current at ss_cold_2v0_rlow (VREF 0.21 V), so its amplifier now holds 2.5 V on the mirror at zero input and every point deck is held within 20 % of the design VREF. The gmin-stepping start of commit 958048a (below) also stepped resistor bodies into overflows on the resized block, so every solve starts again by plain Newton, from node guesses that follow the supply in ``line`` and the temperature in ``tc``, at a reltol of 1e-5. After the loop change of finding 24 the node guesses were moved to the new operating point (X and Y at 0.93 V at 0 C, the taps at 0.61 V), because from the old guesses the plain Newton start of ``tc`` overflowed a resistor body at fs_cold_3v6_rhigh and 50 C, which ngspice reports as an error and signoff then counts as no figure. The earlier history of this row follows. The first solve of each point had been changed to start with gmin stepping. The ``tc`` bench of commit 2b884b5, which started from a plain Newton step, stopped on an ngspice error at fs_cold_3v6_rhigh (a term of a resistor body reached 6e163 in a power), and it read 31.3, 32.3 and 31.4 ppm/C at tt, ss_hot and ff_hot where the new bench reads 25.7, 25.9 and 25.4. At tt the Newton start left VREF 0.55 mV off at 125 C, and a solve at reltol 1e-6 agrees with the gmin-stepping start to 1 uV at nine temperatures. The old bench ran under ``signoff sim`` on the schematic of commit 958048a, and the reltol comparison was a deck outside the project on the same netlist. ``signoff sim signoff/banba_sky130.toml tc --schematic`` at that commit gives 25.4 to 31.5 ppm/C at seven corners, 31.5 of them at fs_cold_3v6_rhigh.
   * - 21
     - Headroom held at nine points while the sweeps reach worse ones
     - The tc sweep at ss_cold_2v0_rlow ends at ss, 2.0 V, 125 C with low resistors, and the line sweep at ss_hot passes through ss, 2.0 V, 125 C with high resistors, where the mirror's VSG is largest.
     - medium
     - ``size`` holds the headroom rules at both ends of the temperature sweep and at 2.0 V for every corner of the lock.
     - ``size`` holds every rule at each corner of the lock at its own temperature and at -40 and 125 C, all at 2.0 V (15 points). Tests: ``lock-corners``, ``lock-points``, ``lock-garbled``, ``lock-missing``, ``lock-passives``, and the headroom tests of finding 18. On the resized schematic, ``tc`` reads 15.4 to 19.6 ppm/C and ``line`` 0.18 to 0.25 mV/V at all nine corners. The binding point is sf, -40 C, 2.0 V with low resistors, a sweep end that is no corner of the lock: there the tail's VSD keeps 168 mV against 150 mV.
   * - 22
     - The saturation rule rejects devices that are in triode by design
     - In a four-segment stack only the drain-side segment is saturated, and a released sense copy runs at 1.43 times the sink until it leaves saturation, so the rule as first written rejects every stacked mirror and every working start-up.
     - medium
     - The rule applies to a stack at its drain-side segment and to the start-up's sense and hysteresis copies at the trip point.
     - In part. ``size`` applies the saturation rule to each stack at its drain-side segment (MP1 to MP3, MPD, MPL and the load stack) and to MSC and MSH at the trip point. Tests: ``headroom-saturation-stack``, ``headroom-saturation-pair``, ``headroom-saturation-mn4`` and ``headroom-startup``, each 1 mV past and inside its bound. Not built yet: the ``startup`` bench's release point. The trip point of ``size`` is the current start-up's (MSN at the pull-up's current), which the start-up redesign replaces.
   * - 23
     - Headroom won by cutting MN5's degeneration loses the phase margin
     - A point that met every headroom rule did so by cutting RS5 from 365 to 20 um, which added 14 to 21 dB of loop gain and left 3.9 degrees at tt and -6.7 degrees at ff_cold.
     - high
     - The pair's tail current is a lever of its own: a smaller tail lowers the first stage's gm and the unity-gain frequency without taking MN5's headroom. The start-up must then charge X.
     - In part. ``size`` takes the least MN5 degeneration first (20 mV at tt) and lowers the tail current and raises C_X until the ``loop`` bench gives 50 degrees at every corner within the area limit. The resized block runs its tail at 0.05 of the branch with 12.4 pF in seven units, and the ``loop`` bench reads 50.1 to 67.7 degrees. The ``dc`` bench prints MN5's VDS (285 mV at least) and the tail's VSD (206 mV at least) at every corner, held by the project rows ``mn5_vds`` and ``tail_vsd``. Those rows are printed and gate nothing until the block is laid out, because the locked pending list has no room for a new row before its layout exists, and the test ``headroom-rows-schematic`` holds the schematic to them meanwhile. Not built yet: the ``startup`` bench, which must show that X is charged in time.

The figures of the resized block in findings 18 to 23 and in case 2 below come from ``signoff run signoff/banba_sky130.toml`` at commit f572af5, and the sizes and headroom margins from ``bin/mirlaw size -kit sky130A -spec spec/banba.tcl`` at the same commit. The figures of ``mirlaw check`` in findings 1, 7, 10 and 17 and in case 3 come from ``bin/mirlaw check -kit sky130A -from build/signoff/banba_sky130`` after that run.

Round four: the loop for the start-up
=====================================

The resized block met every row on the schematic except the three start-up rows, and a fourth round measured what bounds its settling (findings 24 to 30). This round's change makes the loop faster inside the headroom and the area, with ``size`` choosing every value. The start-up circuit itself is not redesigned yet, so the start-up rows stay on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 28 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 24
     - The loop, not the start-up devices alone, bounds the settling
     - With the tail at 0.05 of the branch and 12.4 pF of C_X the start-up settled in 146 to 200 us at every corner, and 79 of 80 Monte Carlo cases missed. The G pole cost only 11 to 16 degrees, so a larger tail at fixed C_X lost margin to the load node Y and the tail's bias path.
     - high
     - MPD is one short device, the tail grows with C_X, and ``size`` judges each choice by the ``loop``, ``tc`` and ``dc`` benches at every corner.
     - In part. ``size`` now tries tails of 0.25 to 0.05 of the branch and keeps 0.15 with 14.8 pF. The ``loop`` bench reads 51.4 to 66.8 degrees and 7.60 to 25.45 kHz, and ``tc`` reads 18.9 to 22.4 ppm/C at the nine corners. The start-up circuit is the next step, so startup_time, zero_state and zero_state_mc stay open. Tests: ``signoff-sim-every-corner``, ``signoff-sim-missing-corner``, ``signoff-sim-missing-figure`` and ``loop-check-missing-corner`` (a second stage with one corner missing is refused), and ``centre-tc-missing-factor``.
   * - 25
     - The tail that ``size`` could choose was bound by a k set at one current
     - k came from the pair's VSG at one current at ss_cold with exactly 0.15 V left for the tail, so a tail of 0.25 failed by 10 mV and 0.1 by 11 mV, and ``size`` returned 0.05.
     - high
     - k is recomputed from the pair's VSG at each candidate tail at the worst of the 15 points, and the split is redone with it.
     - In part. The chosen tail of 0.15 runs at k = 0.86, and the tail keeps 192 mV at ss_cold_2v0_rlow (``dc`` bench). Tests: ``tap-ratio-step`` (k falls by one step 0.1 mV past a bound, at either point), ``tap-ratio-worst-point``, ``tap-ratio-too-low``, ``tap-ratio-missing`` and ``tap-ratio-values``. Not built yet: the refusal of a stage whose start-up fails, which needs the start-up circuit.
   * - 26
     - C_X could not grow inside the area row
     - At 1.7 fF/um2 of footprint only 12 to 13 pF fits over the resistor array, and 26 pF would have taken the estimate to 52,571 um2.
     - high
     - C_X is drawn in both MIM layers on one footprint, and the area estimate counts it at 2.8 fF/um2.
     - In part. The cap array's netlist types out both devices of each unit with met4 on VSS, and the estimate is 45,986 um2 with C_X over the resistors. Tests: ``capacitor-units``, ``capacitor-units-exact``, ``capacitor-netlist-stacked`` and ``area-hand`` (C_X over and beyond the resistors against a hand sum). Not built yet: the drawn cell and the area row on a layout.
   * - 27
     - The VREF band let a false state through
     - The benches took VREF from 0.30 to 0.90 V, so the false low-current state at 0.31 V passed, and the half-width MP3 fault at about 0.30 V sat on the band's edge.
     - high
     - Every bench, the loop bench included, judges the core by node voltages: the drop across R0 at least half of VT ln 8 at the run's temperature, and AT within 20 mV of BT. The ``startup`` bench keeps its own 10 % rule.
     - Closed for the benches. Tests: ``bench-dc-core-drop`` (28 mV passes, 26 mV fails at 27 C), ``bench-tc-core-drop`` (a fixed 30 mV drop fails from 65 C up), ``bench-psrr-core-drop``, ``bench-dc-core-inputs`` (19 and 21 mV in both signs), ``bench-dc-slow-zone``, ``bench-dc-core-unreadable``, ``bench-dc-mp3-half`` (MP3 at half width gives VREF of about 0.30 V with status 0), and ``loop-core-real``, ``loop-core-false`` and ``loop-core-no-e2``. The ``check`` decks use the same guard. Not built yet: the ``half_width_mirror`` fault entry, which comes with the block layout.
   * - 28
     - A short device on G does not carry its width ratio
     - A 0.56/2 um MPD carried 9.5 to 11.5 times one mirror finger's current against a W/L ratio of 6.2, so RS5 sized from the ratio dropped about 110 mV instead of 20 mV.
     - medium
     - MPD's width is set for its current at tt from the point deck, and RS5 for its drop at MPD's highest current over the 15 points. MSC and MSH keep the mirror's stacked form.
     - Closed for MPD. The chosen MPD is 0.53/2 um, 2.50 uA at its highest point, with RS5 at 8.0 kOhm. Test: ``mpd-current-points`` (the committed design's current at tt within 5 % of 2 uA, and the drop at the highest point within 1 % of 20 mV). Not built yet: the release point against the turning current, which comes with the start-up circuit.
   * - 29
     - CI cannot reuse the search
     - CI starts from a clean checkout, so the test that regenerates ``size``'s output reruns the whole search.
     - medium
     - Replay committed bench results keyed by a hash of each deck.
     - Open. The search now takes 5.5 min on eight cores (17.9 CPU-minutes of user time), against 4.8 min before. The replay is not built.
   * - 30
     - Start-up aids alone cannot meet 100 us under the area cap
     - At 12.4 pF and the small tail the hot corners' unity-gain frequency was 2.8 to 3.6 kHz, and a release 10 to 50 % away took 115 to 190 us of linear settling.
     - high
     - The loop must reach about 8 kHz at every corner, so C_X and the tail grow together, and the TC cost of the second stage is held by keeping X at Y.
     - In part. MN5's width is interpolated so that X sits at Y at tt, and X - Y stays within 13 mV over the ``tc`` sweep from -40 to 125 C at tt, ss_cold, ff_hot, fs_cold_3v6_rhigh and ss_cold_2v0_rlow (node voltages of the sign-off run's ``tc`` decks). A load of fewer segments lowers Y where the pair's drains lack headroom, a new rule (``pair_drain``) keeps five thermal voltages there, and the load's share of the split is priced again. The slowest corner is ff_hot_2v0_rhigh at 7.60 kHz, so the start-up budget (release at 30 us with 30 % error, then settling to 1 %) is 101.3 us there and 96.9 us at ss_hot, and the 8 kHz target is missed (``loop-ugf-every-corner``, listed as ``mirlaw:miss:loop-ugf-every-corner``). Tails of 0.25 and 0.2 needed a four-segment load whose split passed 50,000 um2 (53,673 and 53,443 um2). Tests: ``headroom-pair-drain``, ``headroom-pair-drain-thermal``, ``headroom-pair-drain-no-temp``, ``mn5-crossing``, ``mn5-crossing-short``, ``startup-budget-hand``, ``worst-figure-orders`` and ``worst-figure-missing``.

The figures of this round come from ``bin/mirlaw size -kit sky130A -spec spec/banba.tcl`` and ``signoff run signoff/banba_sky130.toml`` on the tree committed as ee1faf0. On that run the start-up, unchanged, settles within 100 us at tt, ff_hot and fs_cold_3v6_rhigh in both cases and misses at the other six corners, and VREF still peaks at up to 3.29 V.

Round five: the start-up circuit
================================

Finding 31 came from the fourth study of the review. The project then studied start-up circuits on the loop of round four (issue 18): about fifty variants of the start-up on copies of the block netlist, each run with the project's own ``startup`` and ``dc`` benches through ``signoff sim --schematic`` at the nine corners of the lock, and the best with the 20-sample Monte Carlo at ss_cold and ff_cold. The helpers and the variants named below are in ``study/startup``. The best start-up was then built into ``size``, the schematic, the benches and the tests (``study/startup/integration.patch``), but it is not applied: its DC has a second state in the slow zone (finding 35). The landed start-up is therefore unchanged, and the three start-up rows stay on ``signoff/pending``.

The start-up built in the patch has these devices. While SD is high, X is tied through two stacked nfet switches (MST, MST2, 4/1 um, gates on SDL) to XR, the drain of a replica of MN5 without its degeneration (MSR, MN5's length, MN5's width times exp(-drop / (n kT/q)), 6.5 or 6.7/4 um, source switched by MSS on SDL). The replica is fed from a switched supply RV (MSRS, 2/1 um pfet on SDB) by a copy of MPD (MPR, 0.53/2 um, gate on G) through 590 kOhm of xhigh_po and by 2.4 MOhm alone, so that X charges from zero towards MN5's final gate voltage. The tail is boosted by two 0.42/20 um nfets from TB to VSS with gates on SD. SD is pulled up by forty 0.42/20 um pfets in series with their gates on NB and kicked by a 20 x 20 um MIM capacitor from VDD, and pulled down by a sense copy on G (eight 0.42/20 um segments) into a 0.42/4 um diode, mirrored four times (MSN). A skewed inverter (SDB, 4/1 um nfet against a 0.42/10 um pfet) and a second inverter (SDL) drive the switches. After release RV is held at X (MSRX, 0.42/1 um on SDB), so no start-up node pulls on X.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 28 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 31
     - The start-up's trip and its second state
     - A sense that compares the core current times a resistor with an NMOS threshold trips at 0.5 to 0.6 of the final current with a spread across corners that no single resistor serves, and a start-up that regulates X and the core part-way forms an equilibrium in the slow zone where the benches' solves land.
     - high
     - The release is taken from the loop's own state and set apart from and above the start-up's regulation, every start-up node has a guess in the benches, and the amplifier is kept alive before release.
     - Open. The study below kept the second state (finding 35); the landed start-up has one DC state at each of the 45 points of finding 37. The benches' guard on the core's state gives no figure for a solve in the slow zone: ``bench-dc-core-drop``, ``bench-tc-core-drop``, ``bench-psrr-core-drop``, ``bench-dc-slow-zone``, ``bench-dc-core-inputs``, ``loop-core-real``, ``loop-core-false`` and ``loop-core-no-e2``. The start-up rows are covered by ``bench-startup-settle-99``, ``bench-startup-settle-101``, ``bench-startup-dead``, ``bench-startup-wrong-state`` and ``bench-startup-half-step``.
   * - 32
     - A current sense against a pull-up from the supply cannot place the release
     - The landed start-up and the first variants (v1 to v4, v11 to v19) release where the sense copy's current outruns a pull-up fed from VDD. The pull-up follows the supply: five 0.42/20 um pfets in series with their gates on VSS carry 60 to 80 nA at 2.0 V and 340 to 430 nA at 3.6 V (a device deck at tt, ss, ff, sf and fs), a ratio of about five that a longer chain keeps. The release then fell at 0.2 to 0.6 of the final current depending on the supply, below the slow zone at 2.0 V, and the core fell back after release (v4 at tt released at VREF 0.35 V and relaxed with a period of about 25 us).
     - high
     - A release criterion that does not depend on the supply. A comparator on the drop across R0 (v5, v6, v20, v22, v23) and one on BT against AT (v8, v9) were tried; the first tripped on transients at its own tail's wake-up and released early, and the second, with a hold, left the amplifier saturated against the X charge.
     - Open. ``study/startup`` (v4, v6, v9).
   * - 33
     - X's charge must be independent of the core's nonlinearity and bounded
     - A copy on G of the mirror's stacked form feeds a replica that follows the mirror, while MN5 carries MPD's current; at ff_cold the short MPD carries most of G's current at low currents, so the replica held X at 0.86 V, where the kit's node guess for X at -40 C is 0.97 V, and the core stayed at VREF 0.05 to 0.1 V (v12a). A copy of MPD feeding a replica of MN5 runs away above the final current (the replica's VGS grows faster than MN5's with its small degeneration): at ss_hot the tie held X at 0.90 V, where the kit's node guess for X at 125 C is 0.82 V, and VREF at 1.4 to 1.6 V during the start-up (v28a).
     - high
     - The replica fed by MPD's copy through a series limit (590 kOhm) and by a seed resistor from zero (v26, v28a). The feed still depends on the supply, so the tie holds X 50 to 70 mV high at 3.3 and 3.6 V.
     - In part. v26: all nine corners within 100 us (55 to 95 us), peaks 0.66 to 1.99 V. v28a: 53 to 93 us, and 80 of 80 Monte Carlo values within 1 % (slowest 97.3 us, worst 0.79 %).
   * - 34
     - Gates of start-up devices on X carry the supply onto X
     - The pull-up chain gated by X (forty 0.42/20 um gates, about 1 pF from the supply's channel onto X) cut psrr_1k to 30.0 to 39.6 dB (v28a, ``psrr`` at nine corners; without the chain 56.0 dB at ss_hot). An off tie switch (4/1 um, gate at 0 V) from X to the replica, held at 0 V, leaked at 125 C and raised TC from 19.3 to 24.2 ppm/C at tt. Two such switches stacked still gave 26.0 ppm/C at ff_hot_2v0_rhigh in ``size``'s own ``tc`` run, over the project's 25 ppm/C.
     - medium
     - The chain gated by NB (v31a: psrr_1k 42.0 dB at worst, idle 14.5 to 46.6 nA). Two stacked tie switches, the replica's source switched off and RV held at X after release: TC 19.8 to 23.9 ppm/C at the nine corners with MSS 1/1 um. A 4/1 um MSS gave 31 ppm/C and a 0.42/2 um MSS 22.4 ppm/C but peaks of 2.5 to 3.0 V, because it weakens the replica's sink against the boosted amplifier.
     - In the patch. ``tc`` and ``psrr`` at nine corners on the patched schematic.
   * - 35
     - The patched start-up has a second DC state in the slow zone
     - The slow zone is a family of states with AT = BT. Along it the sense copy's current rises from zero while the pull-up is fed from the supply, so at some point of the family the two are equal and SD rests part-way, below the inverter's threshold, with the start-up off. The ``line`` bench found it at 2.9 V at tt (VREF 0.116 V, SD 0.63 V, B - E2 below 1 mV) and gave no figure at five of nine corners (six with other guesses for XT and XS), and ``noise`` gave none at ss_cold, while ``dc`` from no guesses at tt and 3.3 V landed in the real state. A comparator on the drop across R0 that shorts the sense in the slow zone (variant k, on the patched netlist) made the solves run past 4 minutes at six corners and lost two start-up corners.
     - high
     - Not fixed. A release whose threshold does not follow the supply is needed: a pull-up of fixed current (about 100 MOhm of xhigh_po, which the area does not allow, or a native device, whose VGS = 0 current in the kit is under 10 pA), or a comparator on the core's own state that does not trip on transients.
     - Open. The patch's ``line`` and ``noise`` runs, and the study's variant k.
   * - 36
     - The start-up's peak
     - In every variant that settled at all corners, VREF peaked at 1.3 to 2.3 V at the 3.3 and 3.6 V corners while the tie held X above its final value (v26, v28a, v31a, the patch). Three attempts: a wider replica (v27a to v27c) brought the highest peak to 1.17 to 1.40 V but ff_hot_2v0_rhigh to 127 to 154 us; a narrower copy of MPD, a longer limit or a weaker boost (v29a to v29c) left 1.66 to 1.75 V; a resistive tie (150 and 300 kOhm, v30a and v30b) raised it to 2.7 to 3.2 V.
     - medium
     - A feed of the replica that does not follow the supply (finding 35's cause as well).
     - Open (``mirlaw:miss:startup-peak-schematic``).
   * - 37
     - The release window, from the block's DC states at every corner and supply
     - ``study/startup/cut.tcl`` moves MN5's gate to a swept source (0 to 1.3 V in 1 mV steps) and reads X, which the amplifier and the start-up drive; every zero of X minus the source is a DC state of the closed loop. It was run on the dc decks of ``signoff sim signoff/banba_sky130.toml dc --schematic --samples 0`` at the nine corners of the lock and at 2.0, 2.5, 2.9, 3.3 and 3.6 V (45 points), for three netlists: the block without any start-up, the patched start-up and the landed one. Without a start-up the core has a stable state near zero (VREF at most 11 mV) and an unstable one between it and the real state at seven corners; that unstable state lies at VREF 0.022 to 0.074 V at the four hot corners, 0.040 V at ff_cold (2.0 V only), 0.061 to 0.163 V at tt (falling with the supply) and 0.224 to 0.269 V at fs_cold_3v6_rhigh, that is up to 45 % of the final 0.6 V; at ss_cold and ss_cold_2v0_rlow the core has the real state alone. A start-up must therefore act until the core is above that state, at every corner, and release below the real state. The patched start-up's release, where SD falls below 0.8 V along the sweep, lies at VREF 0.001 to 0.05 V at 2.0 V and at 0.16 to 0.44 V at 3.6 V, because its pull-up follows the supply. It has a second stable state at 14 of the 45 points: at 2.0 V at all nine corners (VREF 0.001 to 0.051 V with SD part-way at 0.34 to 0.62 V, so that in DC the start-up is off), at 2.5 and 2.9 V at tt and fs_cold_3v6_rhigh, and at 3.3 V at fs_cold_3v6_rhigh. Its transients still settle at the 2.0 V corners; since its start-up is off in DC there, they rest on the dynamics of SD (the kick capacitor from VDD and the time the sense takes to pull SD down), which was reasoned and not run apart. With the chain's gates on VSS instead of NB (variant v32, the same sweep) the second state stays at six points from 2.0 to 2.9 V (tt, ss_cold and ss_hot at 2.0 V, fs_cold_3v6_rhigh at 2.0, 2.5 and 2.9 V), and at ff_cold at 3.3 and 3.6 V and ff_hot_2v0_rhigh at 3.6 V the start-up no longer releases at the real state (VREF 0.65 to 0.82 V there). The landed start-up has the real state alone at all 45 points.
     - high
     - Not fixed. The window for a release is from 45 % to about 100 % of the final current over the corners, a ratio of about two, while a pull-up fed from the supply changes by five times or more from 2.0 to 3.6 V (finding 32). A release needs a threshold that follows neither the supply nor the corner within that ratio, or a core whose unstable state is lower.
     - Open. The sweeps are study runs, not tests; their command is in ``study/startup/README.md``.

The patched start-up, on the schematic at the nine corners from ``signoff sim signoff/banba_sky130.toml`` with the patch applied to commit 67c236a and the schematic netlisted with the kit's values (``size`` was not rerun): ``startup`` 64.1 to 95.4 us in both cases and up to 0.79 % at 100 us (ff_hot_2v0_rhigh), peaks 0.71 to 2.31 V, idle current 14.5 to 46.6 nA (``dc``, read from the start-up's devices; at tt 35.10 nA against 35.1 nA through a 0 V source in their supply), ``tc`` 19.8 to 23.9 ppm/C, ``psrr`` 41.9 dB at worst, ``loop`` 52.3 to 67.4 degrees. ``size`` with the patch was started and stopped after the tie's leakage failed its 25 ppm/C at tail 0.15; it was not rerun after the fix.

Cases from a second review
==========================

Three more cases were raised against the design by reading it. Each bears on a fix above (findings 6 and 14, finding 13, and findings 1, 7 and 17). Each was then run in the shortest simulation that shows it, on the SKY130 schematic of commit 958048a. Case 2 held there and is closed on the resized block. Cases 1 and 3 stay open until the ``startup`` bench and ``check`` are built.

.. list-table::
   :header-rows: 1
   :widths: 3 14 35 33 15

   * - #
     - Case
     - Failing case
     - Rule to hold
     - Status
   * - 1
     - Both start-up rows pass a circuit that never starts
     - At ss_cold a mismatch sample's start-up can release at 0.45 of the design current and leave the core near VREF = 0.27 V. Against that sample's own wrong operating point, zero_err_pct reads 0 % and t_settle_us settles around the wrong value. A signed error reads -55 % or -100 % and passes a row that has only a maximum.
     - In the ``startup`` bench, zero_err_pct is the absolute error at 100 us against the design VREF. The bench fails unless its ``dc`` reference value is itself within 10 % of the design VREF.
     - Closed for the bench, open for the circuit. The ``startup`` bench gives no figure unless its operating point is within 10 % of the design VREF, and then takes zero_err_pct as the absolute error at 100 us against that operating point, so a mismatch sample's own offset is not counted as a start-up error. Tests: ``bench-startup-dead`` (VREF held at 0.27 V gives no figure), ``bench-startup-wrong-state`` (an operating point 25 % low gives no figure), ``bench-startup-settle-99`` and ``-101`` (settling at 99 us passes, at 101 us fails), ``bench-startup-peak-error`` (peak and error against hand figures) and ``bench-startup-half-step`` (tt against half the step, within 5 %). From every node at 0 V, the committed start-up settles at no corner within 100 us (146 to 200 us, the run's end), misses zero_state by 4.8 to 92 % and peaks at 0.94 to 3.32 V (``signoff sim signoff/banba_sky130.toml startup --schematic --samples 0`` at commit 0763b3a). Three changes were tried on a copy of the netlist, and none is committed. The first two ran before the bench zeroed its node guesses, so their transients began from the guesses rather than from 0 V. A 4 MOhm source resistor on the pull-down left the peaks at 2.9 to 3.3 V, because the peak comes from X, which MSX lifts to SD less a threshold and which MN5 then turns hard on. Clamping SD at two NMOS gate voltages, with the pull-down a 0.42/20 um device and X charged from a replica stack on SD, brought the cold corners under 0.66 V but left 2.5 V at ss_hot and ff_hot, where X was still charged above its operating point. Feeding that replica stack from a copy on G, run from 0 V, held every peak at or below 1.11 V, but VREF then reached only 0.22 to 0.54 V at 100 us. At tt the pair's common source rose from 0.55 to 1.52 V over 150 us, because it charges at the 40 nA tail current through the pair's gate capacitance, so the amplifier is not working while the core comes up. Two more steps were tried from 0 V on that copy. A 2/2 um PMOS from SD to the pair's common source, on while the sense node is low, lifted that node to 1.27 V by 15 us, and with it every peak stayed at or below 1.06 V. A denser replica (MN5's replica at 1.2/4 um) and a 20 % smaller sense resistor, which releases later, brought tt to 116 us, ss_cold_2v0_rlow to 1.5 to 1.8 % at 100 us, and every peak to 1.04 V or less. ff_cold, sf_hot_2v0_rlow and ff_hot_2v0_rhigh still missed by 35 to 71 % at 100 us. The loop itself bounds what a start-up can do. Its unity-gain frequency is 4.5 to 9.7 kHz (the ``loop`` bench), a time constant of 16 to 35 us, so a 10 % error left at release needs 40 to 80 us of linear settling to reach 1 %, and X slews at about 3 mV per us on the 40 nA tail. Meeting 100 us at every corner therefore also needs a faster loop (more tail current with C_X rescaled for the phase margin), which is a change to ``size`` and was not made.
   * - 2
     - MN5's degeneration eats its headroom at ss_cold
     - At ss, -40 C and 2.0 V, G sits at 0.62 V and MPD has a gm of 2.0 uS at 0.25 uA. Degenerating MN5 to 0.2 to 0.3 of that takes 1.5 to 2.4 MOhm, which drops 0.39 to 0.6 V and leaves MN5 0.02 to 0.23 V instead of 0.5 V. Mirror degeneration lowers G by a further 0.1 V.
     - The headroom table of ``size`` carries both degeneration drops. ``size`` requires mirror VSG plus both drops plus 0.15 V to stay at or below 2.0 V at ss_cold, and widens the mirror or chooses stacks where it does not.
     - Closed on the resized schematic. ``size`` sums the mirror's VSG, MN5's VDSAT and RS5's drop of the chosen devices at 15 points and fails the rule at any point 1 mV past its bound. ``headroom-mirror-stack-drops`` puts 100 mV on RS5 and 200 mV of VDSAT on MN5 and moves G, the RS5 drop and the VDSAT in turn to 1 mV past the bound (the rule fails) and 1 mV inside it (the rule holds), with G 1 mV past once more at a 3.3 V supply, so a sum that left out either drop or counted one twice would be 100 mV or more off. ``headroom-mirror-stack-points`` gives two points, one 1 mV past, in either order and expects only that point to fail, and ``headroom-mirror-stack`` moves G alone. The mirror form with its own degeneration is not built, so only MN5's drop enters (``mirlaw:miss:size-mirror-degeneration``). These tests replace ``headroom-limit`` and ``headroom-both-drops``, the second of which checked only that addition commutes. On the block, MN5's VDS is 285 to 2093 mV over the nine corners (``dc`` bench), and ``mn5-headroom-ss-cold`` (VDS - VDSAT at least 50 mV at ss, -40 C, 2.0 V) passes.
   * - 3
     - CI never runs the perturbation checks
     - ``check --from`` simulates nothing again. A wrong MP2 sensitivity (1.0 instead of 1.55) or an omitted amplifier-load term moves the prediction from 0.68 % to about 0.64 % or 0.63 %, which still passes the 30 % band.
     - ``check --from`` runs the perturbation decks as well, and their time is budgeted in CI. One more perturbation is added on a first-stage load device (1 mV in series with its gate).
     - Closed. ``.ci/run`` runs ``mirlaw check -from`` after the sign-off run, with the perturbation decks and the ratio sweep, and the MN3 and MN4 segments are perturbed like the others (the first segment of MN4 moves VREF by -0.166 % per mV). Tests: ``check-missing-term`` and the fault ``check_fixed_width``. The load term is real: 1 mV in series with MN4's gate at tt moves VREF by -1.131 % (a deck outside the project on the netlist of commit 958048a), as much as the pair's offset.
