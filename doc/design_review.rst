Design review findings
======================

The plan of the reference block was read by three reviewers before any code existed, a second
review added four cases later, two readings of the core added findings 12 to 21, and a reading
of the search's plan added findings 22 to 26. Each finding is kept here with the case that shows
it, its severity, what the project does about it, and the test or run that covers it. "Not yet
covered" means that no test or run of this project holds the finding yet, usually because the
part it concerns is not built.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A slope model taken as a partial derivative misses the drift of I3/I2 (M5 feeds the
       whole sum into M3), the body effect of M2 and the drift of R_ref/R2. A design zeroed
       with it lands near 810 ppm/C at tt.
     - blocks tc
     - The slope model is the total derivative of the solved operating point, each term named,
       and Vref(T) is integrated from it. V(B) is checked against a two-device ngspice run.
     - The slope model (bortune/solver/slope.py) is the total derivative of the solved point,
       with the terms ctat, ptat (M2 with its body effect), rref_r1, rref_r2, mirror, feed and
       leakage; VREF(T) is the level at 27 C plus its integral. V(B) is held against
       n VT ln(m I3 / I2) with M3's local n (0.74 of it at tt, 27 C: M2's body effect).
       tests/test_solver.py: the integrated curve against the directly solved one within
       0.2 mV, the terms against the numerical slope of the direct solution, the V(B) hand
       calculation; the tc_prediction and vref_prediction rows at every corner and supply.
   * - 2
     - Line sensitivity scales with VREF, so the first cut's figures become 22, 14 and
       12.5 mV/V at 500 mV even with an ideal stack gate, and the thesis's laws carry no drain
       term that would let a search see it.
     - blocks line
     - M5 and M6 are self-cascoded (M5C and M6C, gates on G), a fitted drain term enters the
       model, and line sensitivity is a search constraint at -40, 27 and 125 C. The first cut's
       long mirror with M6C biased by M7 and M8 is gone with the output-fed core.
     - The line row is met in signoff at every corner and temperature (3.98 mV/V at worst,
       ss, -40 C); the self-cascode on M5 took the schematic figure from 8.2 to 2.9 mV/V
       (doc/scheme_study.md). The fits carry a drain term (data/fits, doc/fits.md). The
       search is not built yet.
   * - 3
     - No stack-gate bias holds both temperature ends. A clamp that serves line at -40 C leaves
       0.13 to -0.02 V of overdrive on R_ref's top segment at ff and 125 C.
     - blocks vref_high, tc or line
     - A tracking scheme is offered to the search, and the top-segment overdrive and the feed
       headroom are constraints at both extreme corners.
     - The tc bench prints the overdrive of R_ref's top segment at VREF at both ends of the
       sweep. The block now uses the output-fed tracking scheme, which holds line and
       start-up together; its top segment keeps 0.13 V cold and 0.15 V hot, short of the
       0.2 V asked of the search (pending row bortune:case:rref_top_overdrive). The clamp of
       the first study pinched the top segment off above about 105 C, as the case said.
   * - 4
     - A 10 % TC agreement budgeted on levels is too loose: a 1 % error in the PTAT slope
       already moves TC by about 15 %.
     - blocks tc_prediction
     - The fit budget is set on slopes (dVgs/dT within 3 uV/K, n within 0.3 %, TC of
       R_ref/R2 within 1.5 %), and the slope-sign fault is held against vref_prediction.
     - tests/test_models.py holds that a 2 mV tilt of Vth(T) and a 1 % change of n each move a
       box-method TC by more than 10 %. The fits measure the slope budgets at each device's own
       bias and miss them (doc/fits.md; the pending rows that start bortune:fits). The solver
       does not use those laws: it reads device tables of each geometry alone, whose route
       and error doc/fits.md gives. The slope-sign fault (ptat_slope_sign) is held against
       both tc_prediction and vref_prediction, as two named [[fault]] entries that CI runs;
       tests/test_faults.py holds that the patch moves every predicted curve more than 10 %
       and every predicted TC more than 50 %.
   * - 5
     - A ring stage delay that counts one edge predicts the frequency about twice too high.
     - blocks freq_prediction
     - T = C Vsw / Ip + C (VDD - Vsw) / In and F = 1 / (n T), as in the ring paper's
       equations 8 and 11.
     - Not yet covered: ringosc is not built (pending row ringosc:block).
   * - 6
     - With M2C's gate on node D, M2's leakage path is shut in the zero state and node D rests
       at 2 to 3 VT, so the block does not start.
     - blocks startup, dc_start
     - The start-up criterion is k5 (I1 + I2) > 3 I_M3 at V(A) = V(B) = 0, and M2C's gate is on
       VG, never on D.
     - Partly: M2C's gate is on VG in the netlist (bortune/reference.py) and the layout, and
       the startup bench passes 60 of 60 cases in signoff. The static criterion waits for the
       solver.
   * - 7
     - ngspice's default gmin feeds more current into node D at -40 C than M3 leaks, so the
       simulator starts a block that silicon would not; a failed sweep point is restarted from
       scratch.
     - dc_start rows could not fail at -40 C
     - Start-up benches run with gmin = 1e-15 and must agree at 1e-12; a restart after the
       first point fails the run. The stack gates on node D are a fault that must fail
       dc_start_vref.
     - The dcsweep and startup benches run at gmin = 1e-15 and refuse a sweep that restarts
       after its first point (tests/test_measure.py). The 1e-12 comparison is in
       doc/gmin_check.md: the start-up verdicts agree, the default-mode sweep at -40 C does not.
       The dead-state copy (doc/dead_state.md) fails every start-up case. The stack gates on
       node D are now the stack_gates_node_d fault, held against startup (finding B1).
   * - 8
     - A settle time clamped at zero against a final value taken from the same transient lets a
       dead block score 0.
     - blocks startup, or passes a dead block
     - settle_us = max(0, t - t_ramp) against a separate DC solution reached by upward
       continuation, with a failing value when that solution lies outside the window or the
       transient never enters the band.
     - The startup bench measures against the operating point at the run's supply, taken as the
       working point only inside the window, at the least current of a working block and
       without ngspice's transient fallback (finding B4), and prints 1e6 us otherwise or when
       VREF is not in the band at the end; tests/test_measure.py holds each case, a dead state
       inside the window among them, and the one that settles before the ramp ends.
   * - 9
     - Halving M3 also halves M2 when M2 is built from M3's unit; doubling each segment's
       length passes the 20 um model limit; a patch to the package is ignored by an installed
       console script.
     - faults fail in CI
     - M2's width is stored on its own. R_ref doubles by segment count. Every recipe calls
       ``python3 -m bortune`` with PYTHONPATH at the tree being built, and the venv holds only
       the dependencies.
     - tests/test_sizing.py (M2 keeps its width when M3 changes); tests/test_faults.py applies
       each layout fault's patch to a copy and checks the emitted script lost exactly its call,
       and checks that rref_double gives R_ref twice its segments at the same length (a
       stack may name its segment count, so the count doubles without passing 20 um);
       signoff's faults check on guard_ring_left_out, mirror_strap_open, rref_double and
       stack_gates_node_d in CI (finding B4).
   * - 10
     - The CI budget left out make, the fits, the search and the faults' reruns.
     - blocks landing
     - Every stage is timed in doc/ci_time.md; the search screens at tt and is limited by count.
     - doc/ci_time.md, renewed on every landing.
   * - 11
     - The reference current falls with temperature as the stacks warm, and the 1/VDD term
       alone uses most of the 0.8 to 1.2 MHz window, so no mix of I_CTAT and I_PTAT keeps the
       ring flat.
     - degrades stretch rows
     - The ring's starving current may rise with VDD, and the ring's sizing owns that choice.
     - Not yet covered (pending row ringosc:block).

Second review
-------------

Four cases came from a second reading of the plan. Cases 2 and 3 were simulated on the schematic
netlist of the hand-sized first cut (ngspice, combined models; the runs are described in
designs/vref500/sizing.md). The other two concern parts that are not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The core inside ringosc may never start: a ring bench that starts from an operating point
       lets ngspice supply the working state, and freq_prediction, the only gating row, passes
       while silicon would have no clock.
     - blocks a true ringosc verdict
     - Not built yet. Every ring run will start from all nodes at 0 V with gmin = 1e-15 and
       both a 1 us and a 1000 us ramp, and fail unless it reaches steady oscillation.
     - Not yet covered; the rule stands in the pending row ringosc:block.
   * - R2
     - The search has no mismatch term and TC is never checked with mismatch. M6 shares the
       gate voltage of M4 in weak inversion, so an offset moves its current by dV / (n VT).
     - degrades vref_sigma and tc over mismatch
     - Simulated on the first cut at tt, 1.8 V: 1 mV in series with M6's gate moves VREF by
       -13.7 and +14.3 mV (about 2.8 % a millivolt) and the box TC from 161.0 to 151.7 and
       170.9 ppm/C. The VREF shift holds as stated; the TC shift is about a tenth of the
       93 ppm/C the case estimated. The tc bench on 30 mismatch samples of the extracted first
       cut at tt, 1.8 V (signoff sim, outside CI) gave TC 69.7 to 90.5 ppm/C (sigma 5.1) against
       76.9 nominal, and signoff's op bench gave VREF's sigma/mean as 0.0125 on the first cut
       and 0.045 on the output-fed core, whose mirror is smaller and whose VG loop adds gain.
       The search is not built yet; it will bound the mismatch spread of VREF and TC.
     - signoff's vref_sigma row (stretch, in CI); pending rows bortune:search and
       bortune:montecarlo for the rest.
   * - R3
     - M2C cannot saturate with its gate on VG, since its drain G must sit above VG - Vth.
     - degrades line, blocks the saturation constraints of the search
     - Simulated on the first cut with VG = VDD: M2C is in triode at every corner checked, with
       0.26 mV across it at ss, -40 C, 1.62 V (Vdsat 173 mV) and 46 mV at ff, 125 C, 1.98 V
       (Vdsat 67 mV). The case holds, and it does not depend on VREF. Still open: M2C needs a
       gate bias of its own that lies below V(G) + Vth at ss, -40 C, 1.62 V and is still lifted
       in the zero state. The scheme study found no node of the supply scheme but D (which is
       excluded) that would hold it in saturation; with an ideal gate near 0.9 V it would take
       about 4 mV/V off the line figure at -40 C. In the output-fed core VG is a real node
       below VDD and M2C sits at the edge of saturation when cold (63 mV across it at ss,
       -40 C, 1.62 V, VDSAT 62 mV), saturated when warm. The plan now holds M2C to its drop,
       which the op bench prints, and M2 to its own saturation.
     - The op bench (m2c_drop_mv, and the headroom_m2 row in signoff).
   * - R4
     - The search's start-up constraint is static and cannot tell a sizing that starts on the
       1 us ramp from one that does not.
     - blocks startup on the search's sizings
     - Not built yet. The search will run the startup transients in ngspice on its ranked
       finalists, with estimated layout capacitance, and return the smallest that passes,
       counting those runs in its time budget. The first cut shows the case: it starts on the
       1000 us ramp at tt and not on the 1 us ramp at -40 and 27 C.
     - Not yet covered (pending row bortune:search).

Core review
-----------

Findings 12 to 21 came from two further readings of the plan, one on the core after the probes
and one on the output-fed lead. The output-fed core that now carries the block answers them as
below; doc/scheme_study.md holds the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - At ss and fs, -40 C, 1.62 V, G - A is 40 mV on the first cut and 4 mV in the tracking
       probe, while M1 needs about 0.1 V plus margin, and a fourfold mirror with a tenfold M3
       would not fit the box.
     - blocks line, tc, startup, area
     - A headroom and area budget at that corner, with each lever priced in area: M1 at 4/2,
       M3 at 100/1 with m held at 8, the mirror at L = 1 and the self-cascodes. Every
       saturated device keeps 57.7 mV or more there, and the box is 11506 um2.
     - The op bench's margins and signoff's headroom rows at -40 C, 1.62 V at every corner;
       the area row.
   * - 13
     - With a separate feed, VG must lead VREF by Vth(MD) on the ramp, which the tracking probe
       missed by about 22 times.
     - blocks startup
     - The output feed: M6's current reaches VREF only through MD, so VG leads VREF by
       Vgs(MD) by construction.
     - startup row, 60 of 60 cases in signoff.
   * - 14
     - The drain terms of M2 through M2C, M5 and M6 use most of the line row even with
       headroom, and M2C cannot saturate with its gate on VDD.
     - blocks line
     - Self-cascodes on M5 and M6, M2C gated from VG and held to its drop.
     - line row, 3.98 mV/V at worst in signoff.
   * - 15
     - A capacitance at G whose only shown job is start-up is a start-up circuit.
     - eases a requirement
     - MC is sized by the stability criterion alone: without it the loop oscillates at 125 C
       at every corner, and 370 um2 is the least value meeting 10 % overshoot at every corner.
       Start-up was run after that, at that value.
     - the stability rows in signoff; doc/scheme_study.md (the record with and without MC).
   * - 16
     - The separate feed's M9 has almost no window at the cold corner, and its current reaches
       R_ref through MD and costs line.
     - blocks line at -40 C
     - No M9: the output feed makes M6 the feed, and M6C holds its drain.
     - line row at -40 C (3.98 mV/V at ss).
   * - 17
     - Compensation and cold start need about the same capacitance, so a damping chosen after
       the start result is a start-up capacitor under another name.
     - eases a requirement if done wrong
     - The criterion (10 % overshoot on a 20 mV step at 125 C, 1.5 uV of tail swing) was fixed
       first and sized MC; no loop-break bench exists yet, so no phase margin was measured.
     - the project's stability bench and rows in signoff/vref500.toml; tests/test_measure.py
       and tests/test_benches.py.
   * - 18
     - No small-signal model and no stuck-state check: a sized block could oscillate or stay
       dead unseen, and a limit cycle inside the 5 % band passes the startup row.
     - blocks the second target
     - The stability bench fails on a swing over 1.5 uV in the last 50 us. The solver has the
       loop's Jacobian but no node capacitances, so it gives no poles yet; the search's
       finalist runs wait for the search.
     - stability_tail row in signoff; pending rows bortune:solver:poles and bortune:search.
   * - 19
     - Zeroing the slope at 27 C spends most of the tc row on curvature.
     - blocks tc
     - Not met. The curvature is larger than the review's estimate: about -2.2 uV/K2 from the
       CTAT part, because R1's overdrive follows V(A) while R_ref's does not. Five attempts are
       recorded; the fifth (R1 gated from D) removes the hump but not yet with M1's headroom,
       and the row stays open.
     - tc row (pending, 397 ppm/C at worst); doc/scheme_study.md. The solver names the
       curvature and places the zero: predictions.json gives the slope at every temperature,
       the curvature at 27 C (-6.1 to -8.7 uV/K2 over the corners' supplies), the temperatures
       of zero slope and the balance temperature, where the slope equals the chord's;
       tests/test_solver.py holds both against a known parabola.
   * - 20
     - Junction leakage of the large drains moves TC by more than the prediction row allows.
     - blocks tc_prediction
     - Every drain and source junction is in the solver's node equations, from tables of the
       junctions of each device alone. M2's drain and source leakage lift VREF by about 10 mV
       over the last 15 C of the sweep here; in the slope model the leakage term reaches
       +1.9 mV/K at 125 C (tt, 1.8 V).
     - tests/test_solver.py: M2's junction leakage at its solved point at 125 C (4.98 nA)
       against the body current of an ngspice operating point of M2 alone (5.04 nA), within
       5 %; the tc_prediction rows.
   * - 21
     - Gating every stack from VG closes a positive loop whose gain magnifies every error.
     - blocks tc and tc_prediction
     - The solver will report the gain. A second simulation on the committed core (the stack
       gates broken off VG and driven 1 mV either side of VG's own value) gives a loop gain of
       -0.12 at ss and fs, -40 C, 1.62 V, -0.51 at tt, 27 C, 1.8 V and -0.86 at ff, 125 C,
       1.98 V: raising the stack gates lowers R_ref, whose top segment has the least overdrive,
       more than it raises the currents, so this loop is negative and attenuates errors. The
       case's positive sign does not hold here; the search's bound of 0.5 on the gain should
       apply to its magnitude with the sign reported. VREF's mismatch spread (0.045 of its mean)
       comes from elsewhere, the small mirror first.
     - The solver reports the gain from its Jacobian at three points of every corner
       (predictions.json, check): -0.510 at tt, 27 C, 1.8 V against the second simulation's
       -0.509, -0.120 and -0.125 at ss and fs cold against -0.115 and -0.119, -0.852 at ff hot
       against -0.864. tests/test_solver.py holds the tt point within 5 %; vref_sigma stretch
       row.

Search review
-------------

Findings 22 to 26 came from a reading of the search's plan with the landed code, with short
solver and ngspice runs. Findings 24 and 25 are answered so far; the others belong to the
issues of the tap, the catalogue and the search.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22
     - At 300 mV the tracking core loses R1: with R_ref cut from 6 to 5 segments VREF falls to
       346 mV, R1's top overdrive from 0.240 to 0.042 V, and the solve leaves its windows cold
       at ss and fs.
     - blocks the second target
     - Not fixed yet: VREF is to be taken from a tap of R_ref, with the tap a search variable
       and R1's top overdrive a named constraint.
     - Not yet covered (pending row vref300:block).
   * - 23
     - The search held margins only at ss cold and ff hot, while the landed core's least
       margins sit at fs (M6C) and sf (M5) and its slowest start at sf.
     - fails rows met today
     - Not fixed yet: every margin at all five corners, the block's own rows as constraints,
       and the cold start-up subset at all five corners.
     - Not yet covered (pending row bortune:search).
   * - 24
     - The tool's ngspice runs used ngspice's default mode while signoff runs the kit's
       (``ngbehavior=hsa``). Four 2 um fingers of a pfet at L = 1 um, Vsg 0.8 V carry 32.4 nA
       there and 42.1 nA in the kit's mode, where one finger carries 10.5 nA in both, so a
       table keyed by finger width is wrong for any other finger count.
     - wrong predictions for any new geometry
     - Every ngspice run of the fit, the own biases, the device tables and the trap tests
       reads a start-up file in the kit's mode (``kit.spice_environment``). The fits, tables
       and predictions were written again in that mode (doc/fits.md, doc/solver.md). The
       stand-in, which must run its sweeps in the default mode (B2), compares the block's
       operating point between the modes at every point it judges and fails where they part.
     - tests/test_kit.py (one multi-finger device in the fit's deck against a deck with
       signoff's start-up settings, equal currents, and the default mode apart);
       tests/test_fit.py (test_the_fits_run_in_the_kits_mode); tests/test_continuation.py
       (the mode comparison).
   * - 25
     - CI cannot hold two searching blocks: a lower bound on two cores is 44 minutes before any
       finalist or fault runs.
     - blocks landing
     - Faults build with ``views-CELL`` or ``predictions-CELL``. The startup bench takes its
       reference from an op (finding B4), every deck includes its corner's section of the
       model library (B7), the stand-in leaves out the hysteresis runs that can't change a
       verdict, and the emulated-host test refits on the fit's kept runs. ``make check`` of
       vref500 with all six faults, the node-D fault among them, took 1581 s on two cores at
       0078288, against 4109 s before without that fault; two blocks of the same cost would
       take about 49 minutes. The search's finalists are not built yet, so their place outside
       every fault's build is still to be kept.
     - doc/ci_time.md (every stage, timed in the 2-core run of .ci/run at 0078288).
   * - 26
     - When no candidate meets every row, the least-violating one can trade a met row for an
       open one, and writing nothing leaves make with no sizing.
     - fails rows met today
     - Not fixed yet: met rows are hard constraints, and a search that finds nothing better
       keeps the committed sizing byte for byte with its report.
     - Not yet covered (pending row bortune:search).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - With the stack gates on node D, the dead block's VREF is pulled up towards VDD by the
       junction leakage of M6C's drain while R_ref is open, so it meets dc_start_vref, which has
       a lower bound only. The fault planned against dc_start_vref would not be caught there.
     - a planned fault would pass
     - The fault is held against startup, which the output-fed core now passes. With every
       stack on D the block settles outside the window or not at all (18 of 18 cases failed
       on the schematic at tt, ss and ff, 1.62 V).
     - signoff's faults check in CI (stack_gates_node_d, fails spec:startup; finding B4);
       tests/test_faults.py (the patch moves exactly the stack gates, from VG to D, in the
       emitted netlist); tests/test_benches.py (the startup deck fails the node-D netlist in
       ngspice).
   * - B2
     - Under signoff's ngspice start-up file (ngbehavior=hsa), the upward sweep restarts with
       gmin stepping at most points between 1.3 and 1.98 V, so the sweep rule refuses every
       dcsweep run and the dc_start rows can't be judged.
     - dc_start rows not judged
     - A stand-in runs the same deck in ngspice's default mode on signoff's extracted netlist
       (``python3 -m bortune continuation``, run by make check). Because the modes give
       devices other currents (finding 24), it also solves the block in the kit's mode at five
       supplies of each point, from the sweep's node voltages, and fails where VREF parts by
       more than 2 mV or the supply current by more than 1 %. The rows stay open with a
       'tool:' reason. Deck options were tried once on the extracted dcsweep run at tt, 27 C
       (the whole run of .ci/run at 9635a40), in the kit's mode: itl2 of 200 and 1000, no gmin
       option, klu, pivrel 1e-2, abstol 1e-15, vntol 1e-7, reltol 1e-4 and noopiter each left
       83 to 200 dynamic gmin steppings in the sweep, against 129 without them and 3 in the
       default mode.
     - tests/test_continuation.py; the stand-in's rows in signoff/pending.
   * - B3
     - The tc bench first measured the overdrive of R_ref's top segment at the segment's
       source, about 70 mV kinder than at VREF, where the plan defines it and where the
       segment pinches off first.
     - an optimistic overdrive figure
     - The bench's copy of the segment now has its source at VREF, so the figure is
       VG - VREF - Vth(VREF).
     - doc/benches.md (the copy's threshold against the segment's own, 631.712 against
       631.721 mV); the crossings table was rerun with it.

   * - B4
     - Each startup run begins with an upward DC sweep from 0 V at gmin = 1e-15 for its
       reference value. On the output-fed core most points below about 0.6 V fall back to
       ngspice's transient op (38 of 61 at ff, -40 C), so the 60 startup runs take 2437 s of
       ngspice time and the spec check 1684 s on two cores, and the node-D fault's 60 runs on
       the dead block took 2466 s in a run outside CI. With that fault in CI the run would pass
       60 minutes.
     - CI's time limit
     - The reference is now ngspice's operating point at the run's supply, the same for both
       ramps. It counts as the working point only inside the window, at the dc_start_current
       row's least current and without the transient fallback, so a dead state can't pass for
       it. At the 30 points of the whole run at 9635a40 it lands within 53 uV of the upward
       sweep's end. The stack_gates_node_d fault is a patch of the stacks' gate net and runs in
       CI.
     - doc/benches.md (The startup reference); tests/test_measure.py and tests/test_benches.py;
       signoff's faults check in CI; doc/ci_time.md.

   * - B5
     - The solver's first saturation margin took vdsat as 2 Id / gm, which in weak inversion is
       2 n VT: 1.7 to 2.7 times BSIM's vdsat, on which the op bench's headroom rows stand (M5
       96 against 35 mV at tt, -40 C, 1.8 V). M5 and M6 then read near zero margin where the
       bench gives 58 to 80 mV, so a search bounded on it would refuse what signoff accepts.
     - a design check at odds with the rows it stands for
     - vdsat = 2 Id / (gm n_w), with n_w the device's weak-inversion n: 2 VT in weak
       inversion, about (Vgs - Vth) / n in strong. Over the five corners at -40 C, 1.62 V it
       reads 2 to 33 mV below the bench's margins.
     - tests/test_solver.py (five devices at ss, -40 C, 1.62 V against the op bench's figures
       of the whole signoff run, doc/solver.md).

   * - B6
     - Found while repairing finding 24: the benches' figures move with the C maths library's
       code paths inside ngspice. The spec check of one build, run once with the Makefile's
       pins (the library's AVX2 and FMA variants masked) and once without, gave TC 398.3
       against 395.7 ppm/C at sf, 1.8 V, VREF 476.97 against 476.76 mV there, and line 2.54
       against 3.13 mV/V at fs, 27 C: ngspice accepts a solution within reltol (1e-3) of
       its value, and the two paths stop at different points inside that bound.
     - a figure that depends on the host by more than its last digit
     - Not fixed yet. Masking the variants for signoff's runs would hold every CI host to one
       path, but costs about 16 % of ngspice's time, which CI's hour can't hold, so signoff's
       runs take the host's own. A bench with a tighter reltol would shrink the spread itself,
       at a cost in run time that has not been measured. No row fails on the spread, so it
       has no pending row.
     - Not yet covered by a test; the two spec runs are in doc/benches.md.

   * - B7
     - Found while cutting CI's time: ngspice's ``.lib`` statement reads every section of the
       kit's model library before it picks the corner's, so each run of the fit, the device
       tables, the stand-in and the unit tests spent about 4 s loading models against 0.3 s
       for the same section's includes, which is how signoff's decks load them.
     - CI's time limit
     - Every deck of the tool includes its corner's section line by line
       (``kit.library_lines``). The fits came out byte for byte the same, the trap tests went
       from 132 s to 5 s and ``make fits`` from 129 s to about 90 s on two cores.
     - tests/test_kit.py (the section read with absolute includes, the same current from the
       section and the ``.lib`` statement in ngspice, a missing or partial section);
       signoff's rebuilt check on the fits.
   * - B8
     - current_prediction was taken at the temperature of the greatest simulated current, not
       over the sweep as its row reads.
     - a figure narrower than its row
     - The largest error over the sweep.
     - tests/test_measure.py
       (test_current_error_is_the_greatest_over_the_sweep_wherever_it_lies).

A newcomer's trial
------------------

The tool was tried as a new user would, on a fresh clone with an empty HOME and the README alone,
and then fed bad input on copies of the tree. Each row names the tests that cover it. Run on the
code before the repair, at least one of the named tests of each of rows N1 to N11 fails, and all
pass after it. The measurement tests of N13 were run against each planted change instead.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - A sizing with the cell name "../../sacrificial" made emit delete a folder outside the
       project, write views above the clone and end in a traceback.
     - data loss
     - A cell name is letters, digits and underscores, checked when the sizing is read and when
       a command takes a cell name. Staging folders are build/staging/NAME.
     - tests/test_sizing.py (cell names), tests/test_cli.py
       (test_cell_name_that_leaves_the_tree_is_refused_and_nothing_moves,
       test_a_cell_name_on_the_command_line_stays_in_the_tree).
   * - N2
     - The stand-in printed CONTINUATION OPEN and exited 0 when ngspice was missing or the
       extracted netlist truncated, because a pending row covered crashed runs too.
     - a check that passes when nothing ran
     - A run that crashed or wrote no vectors fails the command whatever signoff/pending says;
       a pending row covers only a measured miss or a refused sweep. Missing limit rows are
       refused.
     - tests/test_continuation.py (a stand-in ngspice that fails, a truncated netlist in real
       ngspice, no ngspice on the PATH, the judging rules).
   * - N3
     - With one view unwritable, emit rewrote the other views and left the layout script on the
       old sizes; build left new views beside a stale GDS; fit ran a minute of simulations and
       then left a half-written fit set.
     - stale views that look current
     - Every command writes into build/staging, checks its targets before any run and moves the
       finished set into place only when all of it exists, undoing the moves on a failure.
     - tests/test_files.py, tests/test_cli.py (emit and build with a blocked target),
       tests/test_fit.py (test_a_blocked_output_fails_before_any_run).
   * - N4
     - A PATH without magic and a read-only output folder gave tracebacks; a failed fit named a
       temporary run folder that was already deleted.
     - no usable message
     - One line naming the tool or folder and exit 1. A failed fit keeps build/fit-run and names
       it.
     - tests/test_cli.py (without magic, read-only and blocked folders), tests/test_fit.py
       (test_a_failed_run_keeps_its_folder_and_the_old_set).
   * - N5
     - PDK=nokit was ignored by area, emit and build, and a sizing with kit "nokit" gave a
       message that did not name the file.
     - a wrong kit passes unseen
     - The kit of PDK and the kit of the sizing must agree, and the message names both. Kit
       errors name the sizing file.
     - tests/test_cli.py (test_environment_and_sizing_must_name_one_kit,
       test_unknown_kit_in_a_sizing_names_the_file), tests/test_kit.py.
   * - N6
     - measure psrr printed psrr_10k_db = nan on negative magnitudes and exited 0.
     - garbage judged as a figure
     - Non-positive magnitudes are refused, and measure never prints a figure that is not
       finite.
     - tests/test_measure.py (test_psrr_with_negative_magnitudes_prints_no_figure,
       test_a_figure_that_is_not_finite_is_never_printed).
   * - N7
     - A stack of 0.42 um width with 20 um segments was accepted, though it stops ngspice at
       ss. Stack errors did not name the stack, and an unknown stack was called a device.
     - a sizing that can't be simulated
     - The sizing refuses the sizes of the kit's trap table, by corner and finger width, for
       any finger count. The table was found by bisection on the 5 nm grid in the kit's mode
       with ngspice's model check on, and every bound is held against ngspice. Stack errors
       name the stack. Some finger counts still stop ngspice where the table does not see it
       (case N12).
     - tests/test_sizing.py, tests/test_kit.py.
   * - N8
     - --help listed three of seven commands, continuation read --help as a cell name, and area
       accepted an --out that it ignored.
     - hidden commands
     - One parser lists every command with its purpose; each parses --help, and a wrong command
       line gives one line and exit 1.
     - tests/test_cli.py (test_help_lists_every_command_with_its_purpose,
       test_every_command_parses_help, test_area_takes_no_out).
   * - N9
     - make ended with the stand-in's line, 35 lines below signoff's verdict.
     - the verdict is easy to misread
     - The stand-in runs before signoff run, whose verdict is the last line; the README gives the
       run times of make and make check on 2 cores.
     - tests/test_makefile.py; the timing runs named in the README.
   * - N10
     - The fit and the stand-in were silent for about a minute on 2 cores.
     - looks hung
     - A line on stderr for each finished ngspice run, with the count.
     - tests/test_fit.py (test_runs_report_progress_with_a_count), tests/test_continuation.py
       (the truncated-netlist run).
   * - N11
     - The stand-in started os.cpu_count() runs whatever the affinity, the fit always three, and
       make passed no job count to signoff.
     - overloads a shared or confined machine
     - Worker counts come from the CPU affinity, and JOBS=N in the Makefile caps signoff, the
       fit and the stand-in.
     - tests/test_files.py, tests/test_fit.py and tests/test_continuation.py (the affinity
       tests), tests/test_makefile.py.
   * - N12
     - Found while repairing N7: a pfet of 4 um in two fingers at 2 um length stopped ngspice at
       ss with a negative Vsat, and the sizing check accepted it.
     - a sizing that can't be simulated
     - That stop was the mode mismatch of finding 24: the size stops only in ngspice's default
       mode and runs at every corner in the kit's mode, so the sizing check now accepts it. The
       trap sweep in the kit's mode found another case: ngspice rounds W/nf to just under a bin
       edge for some finger counts, so five 0.42 um fingers find no model and stop every run,
       and seven 7 um pfet fingers take the 5 to 7 um bin, whose Pclm is negative at ff. Not
       fixed yet; pending row bortune:case:multi_finger_trap.
     - tests/test_sizing.py (test_multi_finger_size_that_runs_in_the_kits_mode_is_accepted;
       test_multi_finger_trap_is_refused, two strict expected failures), tests/test_kit.py.
   * - N13
     - The measurement code was changed in 20 small ways, one at a time, and the tests caught 4.
     - wrong figures pass unseen
     - Each of the 16 missed changes has a test with the smallest input that shows it, every
       limit has a case one part in a thousand past it and one just inside, and every figure
       that picks an extreme has unequal values in both orders. Each change was applied to a
       copy of the code, and at least one test failed on each.
     - tests/test_measure.py, tests/test_continuation.py.
   * - N14
     - Found while timing the repairs: on this host the rebuilt fits differed from the committed
       ones in their last digits in 10 of 11 files, so signoff's rebuilt check failed on a clean
       clone. The fits' flat directions pass on any change of floating-point path, and OpenBLAS
       and the C maths library pick theirs by CPU.
     - a sign-off check that fails by host
     - Pinning OpenBLAS's kernels and the maths library's variants was not enough: a later
       review's clean clone failed the same way on a Zen 3 host. The flat directions are now
       held, every fit is polished to rounding, the predictions are written to steps three
       decades above their spread between hosts, and the Makefile and .ci/run pin NumPy and
       OpenBLAS to code paths that every x86-64 host runs and the test covers (doc/fits.md,
       section Reproducible fits).
     - tests/test_hosts.py (the fit and the predictions on emulated hosts, the same bytes and
       the margins); tests/test_fit.py (no committed fit with a flat direction or a parameter
       on a bound); tests/test_makefile.py (the pins); signoff's rebuilt check.

A second trial and a mutation score
-----------------------------------

The fourth review's CI run, a second newcomer's trial on copies of the tree and 24 deliberate
changes to the measurement and solver code, one at a time on a copy, found the faults below.
Each row's tests fail on the code before its repair and pass after it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The node-D fault was planted through a ``node_d`` scheme that the product offered only
       for it, a switch in the product.
     - a planted bug inside the product
     - The sizing has no scheme. The stacks' gate net is one constant, ``STACK_GATE`` in
       bortune/reference.py, and the fault's patch changes it from VG to D in signoff's copy.
     - tests/test_faults.py (the patched copy's netlist differs from the clean one in exactly
       the stack segments' gates); signoff's faults check in CI.
   * - T2
     - Nine of the 24 changes passed the whole suite: the stability tail window halved, the
       final-value window doubled, a transient-op note before the sweep mark ignored,
       WEAK_RISE at 1.32, I1 and I2 swapped in R_ref's drift split, ``<= 0`` in the
       zero-slope finder, the hottest point by ``argmin``, the line figure scaled by 1e6, and
       M2C's drop taken as a magnitude.
     - wrong figures pass unseen
     - Each has a test with the smallest input that shows it. Each change was applied by hand
       and its test failed.
     - tests/test_measure.py (test_tail_swing_reaches_fifty_microseconds_back,
       test_final_value_is_the_mean_of_the_last_ten_microseconds,
       test_a_negative_m2c_drop_reads_negative); tests/test_continuation.py
       (test_a_transient_op_of_the_lone_solution_is_noted_but_is_no_restart,
       test_a_transient_op_before_the_upward_mark_is_noted); tests/test_solver.py
       (test_weak_margin_runs_to_where_the_slope_has_risen_by_a_fifth,
       test_rref_drift_is_split_between_r1_and_r2_by_their_currents,
       test_a_slope_of_exactly_zero_on_the_grid_is_one_crossing_either_way,
       test_the_largest_supply_current_is_taken_from_either_end,
       test_line_figure_is_the_vref_span_over_the_supply_span_in_mv_per_v).
   * - T3
     - bortune/fit/__init__.py and bortune/solver/tables.py imported each other, and
       bortune/measure.py imported the bench constants from the deck writer.
     - a change in one module breaks another
     - The bench constants are in bortune/bench.py and the fit files' reading and writing in
       bortune/fit/jsonfile.py, which both sides import.
     - tests/test_imports.py (no circle among the package's imports, on the package and on two
       small packages with and without one; measure imports nothing of the emitter).
   * - T4
     - Bad input that gave a traceback, a warning or a pass: a table's gate voltage null or
       NaN between known points, empty tables or temperatures, a table width of NaN, a
       garbled table found only after the other corners had solved for 82 to 107 s, a
       stability run of two points, predictions of another structure, a pMOS copy of the op
       bench with its drain and source swapped, and a flat simulated VREF.
     - no usable message, or a wrong pass
     - Every input is read and checked before the first solve, and each case gives one line
       and exit 1. The op bench's copies keep the sign that ngspice reports (positive vds and
       vdsat for a conducting device of either type), so a sign that no state of the block
       can give is refused instead of being hidden by a magnitude.
     - tests/test_solver.py
       (test_predict_refuses_a_gate_voltage_between_known_points_that_is_unknown,
       test_predict_refuses_empty_tables_or_temperatures,
       test_predict_refuses_a_table_width_that_is_not_finite,
       test_a_garbled_last_corner_fails_before_any_corner_is_solved); tests/test_measure.py
       (test_stability_run_with_too_few_points_after_the_step_fails_in_one_line,
       test_the_tc_post_refuses_predictions_of_another_structure_in_one_line,
       test_op_file_with_a_reversed_pmos_fails_in_one_line,
       test_a_flat_simulated_vref_fails_in_one_line_without_warnings).
   * - T5
     - The datasheet listed the prediction rows as not measured and drew VREF(T) at 1.8 V only.
     - a datasheet behind the block
     - The prediction rows are given as met, with the run that measured them, and the plot
       shows every corner at 1.62, 1.8 and 1.98 V with the output window.
     - tests/test_plot.py.
