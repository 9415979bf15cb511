Design review table
===================

The plan of yucsize was reviewed before any design work, and later sets of cases were raised against it, as the project's design review of the architecture records. This table keeps each finding with the test or run that covers it in this project. Where that test or run does not exist yet, the finding stands in ``signoff/pending`` under the key given, and CI prints it.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 16 30 8 24 24

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - DC-coupled input collapses the bias
     - With RFIN held at VB through Lp, 50 ohm ports to ground pull VB to a few mV and M1 carries almost nothing. Outputs at VDD drive tens of mA into DC-coupled ports.
     - high
     - Lp to VSS, a series MIM Cc in the series branch, each gate fed from VB through Rg, and AC-coupled output ports in the benches.
     - In part. Every bench of ``signoff run`` (op, sp, ac, noise, iip3 and startup, at tt, ss_hot and ff_cold and on 40 mismatch samples of ac) writes VB and the DC current into RFINP, RFINN, OUTP, OUTN, EN and D0 to D4 through 0 V sense sources, and ``python -m yucsize.bench`` fails the run when VB lies more than 5 % from VB of a reference copy of the block terminated as in the op bench, or when any port carries more than 1 uA. In the sign-off run of `.ci/run` on a fresh clone of commit 42ee5df, VB was 0.5726, 0.6089 and 0.5454 V and no port carried current. ``tests/test_bench.py`` holds the check at 4.99 % and 5.01 % of VB in both directions and at 0.999 and 1.001 uA of either sign. The iip3 and startup benches feed each input from a grounded source behind rs_diff/2, and the startup bench makes the check in its settled run with EN high. In the sign-off run of ``.ci/run`` on a fresh clone of commit 9686f6b both passed it at every corner with VB of 0.5726, 0.6089 and 0.5454 V and no port current. The same runs on the extracted block, and the start-up through bias_dac5, wait for those cells (``yucsize:review:DR1``).
   * - DR2
     - NF bench source at 317 K
     - ngspice adds TNOM to a resistor's instance temp, so the source sits at 317 K and F - 1 reads low by 290/317. A block at 5.27 dB reads 5.0 dB.
     - medium
     - Noiseless source resistors and F = 1 + input-referred noise / (4 k 290 Rs).
     - ``tests/test_measure.py`` runs a 6 dB resistive pad with a noiseless source and load in ngspice and measures it with ``yucsize.measure``, and ``tests/test_bench.py`` runs a differential 6 dB pad through the noise bench of uwb_lna and its measurement. The NF agrees with the pad's analytic NF, 1 + (T / 290 K) (1 / Ga - 1), to better than 0.0001 dB at 85 C (6.7033 dB) and at -40 C (5.3099 dB). The same pad read as output noise over the source's own output noise, with a noisy source at 85 C, gives 5.9994 dB, 0.70 dB off, which the test also shows. The differential pad through the noise bench reads 6.7033 dB and 5.3099 dB against the same analytic values. The noise bench takes noiseless source resistors and ``sqrnoise``, which ``tests/test_views.py`` checks in the rendered deck.
   * - DR3
     - M1 width cut survives a derived replica
     - With Mb derived from M1, cutting M1 also cuts Mb, the current density holds and gain and NF barely move.
     - medium
     - The record holds Mb on its own, and the fault cuts M1 to a quarter with Mb unchanged.
     - The record holds every device on its own, Mb included (``tests/test_size.py``). The ``m1_width_cut_gain`` and ``m1_width_cut_nf`` faults cut M1 from 64 to 24 fingers in the committed record with the replica unchanged, rebuild with ``make views layout extract``, and must fail ``spec:gain/schematic`` and ``spec:nf/schematic``. ``signoff run`` reports both caught. With the patch, ``signoff sim`` of the ac and noise benches on a copy of commit 42ee5df gave a least gain of 11.18, 10.87 and 11.44 dB and a greatest NF of 4.47, 5.09 and 3.72 dB at tt, ss_hot and ff_cold, so the NF entry is caught at ss_hot alone. Both entries move to the extracted item once uwb_lna is drawn.
   * - DR4
     - Ls halved lands at the S11 edge
     - omega_T Ls falls to 25 ohm, and in one sizing S11 missed by only 0.19 dB at one corner, so a sizing with more margin passes.
     - medium
     - A second fault entry that re-checks omega_T Ls = Rs on the rebuilt record.
     - In part. Both entries plant ``tests/faults/ls_halved.patch``, which halves Ls in the committed record. ``ls_halved_invariant`` is caught by ``make check-record``, which runs ``python -m yucsize check`` and prints ``broken: omega_T Ls = Rs at tt``. ``ls_halved_s11`` must fail ``spec:s11/schematic``, but the clean schematic already misses S11 at ff_cold (-9.15 dB), so sign-off cannot judge the entry and it stands as a miss. With the patch the schematic misses S11 at every corner (-8.91 dB at best and -7.58 dB at ff_cold, from ``signoff sim`` on a patched copy of commit 42ee5df), against -11.16 and -13.63 dB at tt and ss_hot without it (``yucsize:review:DR4``).
   * - DR5
     - Correlation sign flip is invisible
     - Flipping the 2|c|p alpha chi term moves F by 0.19 % at p = 0.55, inside the 1 % tolerance.
     - medium
     - The fault negates the term where it appears, and the test compares F - 1 with an independent evaluation at points that include Cex = 0.
     - ``tests/test_equation7.py::test_equation7_matches_minimized_model`` holds Equation 7 against the minimized device model at eight fixed points, among them Cex = 0 and Cex = 240 fF. The ``correlation_sign`` fault negates the term and is caught by ``make check-equation7`` in ``signoff run`` (F - 1 moves from 0.293 to 0.328 at Cex = 0 and from 0.526 to 0.389 at Cex = 240 fF).
   * - DR6
     - NMOS DAC cannot feed the NMOS replica
     - NMOS sinks and a diode-connected NMOS Mb both sink current at VB, so VB sits at 0 V. With a PMOS mirror added, a unit's VDS at ss_hot and 1.08 V fell to 0.134 V.
     - high
     - A PMOS mirror turns the DAC current into Mb, and the tool refuses a sizing with less than 50 mV of VDS - VDSsat.
     - Not built yet. The saturation margin check and the 32-code sweep come with bias_dac5 (``yucsize:review:DR6``).
   * - DR7
     - gm/ID capacitances are intrinsic only
     - The model's operating-point cgs and cgd leave out overlap, so omega_T reads three times too high and a network sized to -14.1 dB reads -9.8 dB.
     - medium
     - The tables store Cgs = cgs + cgsol and Cgd = cgd + cgdol.
     - ``tests/test_gmid.py::test_capacitances_match_y_parameters`` holds the tables' Cgg and Cgd, overlaps included, against an AC run at 100 MHz within 5 % for sg13_lv_nmos and sg13_lv_pmos at tt, ss_hot and ff_cold. They agree within 0.1 % (sg13_lv_nmos at tt, 88 fingers, VGS 0.551 V: Cgg 259.84 fF, Cgd 91.64 fF in both). The test also shows that the intrinsic values alone miss.
   * - DR8
     - S11 worst corner is ff_cold
     - A network sized at tt to -14.1 dB reads -10.3 dB at ff_cold, and per-parameter bands can break omega_T Ls = Rs jointly.
     - medium
     - An S11 target of -12.5 dB at every corner before extraction, Ct set by the band match first, and the invariants held as constraints in refinement.
     - In part. ``tests/test_match.py::test_s11_at_three_corners`` takes the S11 of one input network (the record in ``tests/cases/invariants/``) from the equation core at tt, ss_hot and ff_cold, with each corner's device table, MIM, rppd and spiral values, and reports the worst corner whether it is listed first or last (-13.28, -12.50 and -12.59 dB, worst at ss_hot). The sp bench of ``signoff run`` takes the block's schematic at all three corners. In this release ff_cold is its worst corner, -9.15 dB at 3.1 GHz against -11.16 dB at tt and -13.63 dB at ss_hot, because the schematic holds none of the wiring capacitance that the sizing counts (``uwb_lna:spec:s11/schematic``). The sizing aims for S11 below -12.5 dB at every corner, and ``tests/test_size.py`` keeps the committed record's miss of that target as a strict xfail. The refinement is not built yet (``yucsize:review:DR8``).
   * - DR9
     - No step writes the extracted netlist
     - Sign-off simulates a cell with inductors only from its ``extracted`` netlist, which no step wrote, so every uwb_lna row fails on a fresh clone.
     - high
     - ``yucsize.extract`` runs klayout-pex after the layout, and every sizing fault builds with ``make views layout extract``.
     - In part. ``make extract`` runs ``python -m yucsize.extract``, klayout-pex 2.5D, on ``lna_input`` after ``make layout``, so a fresh clone in CI has ``build/extracted/lna_input.spice`` before ``signoff run``, which accepts it (556.3 fF of capacitance against 123 fF in Magic's extraction). Every fault whose build is ``make views layout extract`` now extracts ``lna_input`` again. The extraction of ``uwb_lna`` waits for its layout, and the sizing faults judge the schematic until then (``yucsize:review:DR9``).
   * - DR10
     - CI budget booked to the wrong steps
     - The budget summed to exactly 60 minutes with no reserve, gave 12 minutes to checks of about 20 s, and left refinement unbounded.
     - medium
     - A budget table with a bounded trial count, 18 minutes of benches and a 10 minute reserve, and a wall time printed for every CI step.
     - ``.ci/run`` prints the wall time of each step (environment, sweep, sizing, views with layout and extraction, pytest, signoff). A run of ``.ci/run`` on a fresh clone of commit 4473e82 with an empty HOME, held to two cores with taskset, took 47 s in all, of which signoff took 24 s and pytest 6 s.
   * - DR11
     - Cbyp trade does not exist
     - VB is shared by both halves, so it is a virtual ground for the differential signal and Cbyp cannot move Sdd11. Sizing it as a series reactance gives 26 pF and a start-up past 200 ns.
     - medium
     - Cbyp sized for the common mode and start-up only, with the VB node near 10 pF.
     - In part. ``tests/test_match.py::test_cbyp_does_not_move_sdd11`` builds both halves on a shared VB with Cbyp and Mb, scales Cbyp by 10, and holds the change of Sdd11 over the band below 0.1 dB (it moves by about 1e-14 dB, while Scc11 moves, so Cbyp is in the network). ``make size`` sizes Cbyp from the start-up at ss_hot alone (1 pF in the committed record, the least value tried). The startup bench at ss_hot on the extracted netlist waits for uwb_lna (``yucsize:review:DR11``).

Second set of cases and later findings
--------------------------------------

These findings were raised against the plan after ``lna_core`` was built, and the plan holds the fix for each. Where the covering test or run does not exist yet, or exists in part, the finding stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 16 30 8 24 24

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - Spiral loss ignores topmetal_rsh_factor and temperature
     - The locked table puts topmetal_rsh_factor at 1.1 at ss_hot and 0.9 at ff_cold, and TopMetal2's sheet resistance climbs by 3800 ppm/K, about 22 % between 27 C and 85 C. An inductor model that takes only geometry leaves every spiral at its nominal resistance at ss_hot instead of about 1.34 times that. With Q = 10, Lg alone is then short by about 3 ohm per half, and NF, gain and S11 read too good at that corner.
     - high
     - The model and the equation core scale a spiral's DC resistance by topmetal_rsh_factor and by 1 + TC1 (T - 27 C), and its skin-effect part by the square root of that factor. Every bench reads topmetal_rsh_factor. The Q targets are set at ss_hot, because Q = 10 at tt lets the gain at ss_hot fall to about 16.9 dB against its 17.5 dB target. The crossing runs move topmetal_rsh_factor to the opposite extreme along with res and cap.
     - ``tests/test_inductor.py`` runs ``models/inductor2.spice`` in ngspice at ss_hot and ff_cold against tt. The DC resistance moves by 1.3424 and 0.6709 for every geometry, and the resistance at 4 GHz by 1.284 and 0.718 (w 8, s 2.1, d 100 um, two turns) and by 1.277 and 0.724 (Lp of the committed record), each between its factor and the factor's square root. The series impedance of ``yucsize.inductor``, which the sizing uses to solve the spirals' geometry, gives the same within 0.1 %. The equation core and the half check take each spiral's whole model with the same scaling. Sign-off sets topmetal_rsh_factor as a parameter of every bench run, and the inductor2 model reads it there. ``tests/test_views.py`` holds that no bench deck sets that parameter or writes any other corner value of its own.
   * - DR13
     - The start-up run supplies its own settled value
     - The plan took the settled gain from the end of the start-up run itself. A block that settles with a 120 ns time constant is ready at 266 ns and misses. A run that stops 200 ns after EN has reached only 81 % of the final gain, takes that as settled and puts the 1 dB point at 154 ns, which passes. No slow block can read above the limit this way.
     - high
     - The settled amplitude is taken from a second short transient that starts from the operating point with EN high. The start-up run lasts at least 240 ns after EN, and a run that has not come within 1 dB of the settled amplitude by its end gives no figure and fails.
     - ``yucsize.measure`` takes the settled amplitude from a second run that starts from the operating point, refuses a run under 240 ns after EN or one that ends outside the 1 dB band, and ``tests/test_startup_measure.py`` holds it on exponential envelopes: a 120 ns time constant reads 266.25 ns, a miss against the specification's 200 ns, and the same envelope over a 250 ns run is refused because it ends 1.16 dB low. The startup bench of ``signoff run`` runs 30 ns from the operating point with EN high for the settled amplitude, then 245 ns after EN crosses VDD/2 from EN low, and reads t_ready of 80.1, 93.8 and 67.5 ns at tt, ss_hot and ff_cold on the schematic in the sign-off run of ``.ci/run`` on a fresh clone of commit 9686f6b, each run ending within 0.004 dB of the settled amplitude. ``make compare`` holds those against the start-up model's 80.6, 94.7 and 68.0 ns.
   * - DR14
     - Spiral capacitance counted twice
     - The pi model holds each spiral's oxide capacitance, and klayout-pex also extracts capacitance on every cell that holds inductors. Tens of femtofarads per spiral then appear twice on RFIN, the gate path and the outputs. By the plan's own figures, 30 fF on the gate and 60 fF on RFIN move S11 by 1.2 dB, so closure would tune Cp, Cex and the load around capacitance that is not there, and the block as made would be tuned too high.
     - medium
     - Each spiral's capacitance is counted once, in the extraction, as set out under DR16. Before extraction the estimate adds only pad and routing capacitance, because the pi model already holds the spirals' own.
     - ``python -m yucsize.extract`` extracts each spiral's metal and writes the spiral as ``inductor2`` with ``oxide=0``, its series branch and crossing capacitance alone, so the oxide capacitance appears once, from the extraction. The lone-spiral test of DR16 holds the result against the pi model alone.
   * - DR15
     - Rebuilt views either never fail or break the sizing faults
     - With the views step writing both the committed views and copies under ``build/``, the ``make`` that CI runs before ``signoff run`` overwrites the committed copies. ``[[rebuilt]]`` then compares two outputs of the same run and always passes, so a stale committed netlist can land. Writing only ``build/`` while LVS reads the committed ``cells/`` gets the M1 width cut fault's extraction refused, and spec:gain errors instead of failing. A views step that writes the record overwrites a patched Ls or W before any simulation, and a ``make`` rule from the tables to the record can do the same in a fault copy with other file times.
     - high
     - The views step reads the record and never writes it, and it writes schematics, netlists and benches under ``build/views/`` with relative paths. Sign-off's cells and benches name the built copies, and ``[[rebuilt]]`` compares them with the committed ones. The fault build never runs the sizing step and does not depend on the tables. The record's values are rounded, so another machine rebuilds the same text.
     - ``make views`` writes the schematic and the netlist under ``build/views/`` only, and ``make size`` writes the computed record under ``build/views/``. ``make commit-views`` refreshes the committed copies in ``design/uwb_lna/`` and ``cells/``. ``signoff/uwb_lna.toml`` holds a ``[[rebuilt]]`` entry for the sizing record, every schematic, symbol and netlist, and the four bench decks, and ``signoff run`` checks them in every CI run. The three sizing faults of DR3 and DR4 patch the committed record and rebuild with ``make views layout extract``, and ``signoff run`` reports the two M1 width cut entries caught on the schematic's gain and NF. The fault build, ``make views layout extract``, never runs the sizing step, and ``tests/test_views.py`` holds that ``make -n -B views layout extract`` lists no sweep and no sizing command. Two runs on scratch copies of this release show both halves of the fix. With the record's M1 cut to 24 fingers and the gm/ID table and a sweep source touched after it, ``make views layout extract`` rebuilt the views and the layout from the patched record and left the record unchanged. With the schematic template changed and no ``make commit-views``, ``signoff run`` failed the ``rebuilt`` item of ``design/uwb_lna/lna_core.sch``.
   * - DR16
     - Counting spiral capacitance in the model fails the extraction rule
     - Sign-off accepts the project's extraction only when its capacitors add up to at least half of Magic's total, and Magic counts each spiral's TopMetal2 as wiring. Lp and Lg are each about 1,500 um of 8 um TopMetal2 (about 70 fF) against 20 to 40 fF of routing in ``lna_input``. An extraction that leaves the spirals as devices holds 15 to 25 % of Magic's figure there and about 33 % in ``uwb_lna`` with eight spirals, so it is refused and every row fails. Dropping the model's oxide capacitance also cuts off the substrate branch that hangs from it. At LL's drain end (80 fF of oxide, 10 fF and 1 kohm of substrate) that branch is 0.66 mS at 4 GHz, about 1.5 kohm across a load near 200 ohm, and about 0.6 dB of gain and its noise drop out of every extracted run.
     - high
     - The extraction holds each spiral's metal capacitance, split between its two terminals and tied to the spiral's own substrate node. The model instance carries no oxide capacitance and keeps Rsub in parallel with Csub from that node to VSS.
     - ``tests/test_extract.py`` draws a lone inductor2 (w 8, s 2.1, d 100 um, two turns) with a substrate tap, extracts it with ``python -m yucsize.extract`` and runs it in ngspice beside the pi model alone. The terminal capacitance is 69.08 against 68.70 fF at 10 MHz, and Q with one end grounded is 7.506, 9.027 and 10.668 against 7.511, 9.037 and 10.688 at 3.1, 4 and 5 GHz. The substrate branch stays in every extracted run as plain Rsub and Csub. In the ``signoff run`` of this release the ``pex`` check accepts the extraction of ``lna_input``, 556.3 fF against the 123 fF that Magic finds.
   * - DR17
     - The halves cannot be mirror images across the common-centroid pair
     - For a mirror about the centre line to map half P onto half N, M1P needs units on both sides of the line, so its gate route crosses the line and M1N's gate route, its image, passes the same point on the same layer. Exact images short the two gates, and the drains and sources alike. A one-row ABBA pattern maps A onto A, so the halves are not images of each other at all.
     - medium
     - The mirror rule holds outside the M1 array only. Inside it, every net that crosses the centre line does so through a matched pair of crossings, and the balance is judged on the extracted capacitances.
     - Not built yet. The project's design review of the architecture gives GP at 40.4 fF against GN at 39.4 fF in Magic's extraction of the ``lna_core`` of commit 4473e82. In this release, whose drain tracks are strapped on Metal4, ``signoff run`` gives GP 41.3 fF and GN 40.2 fF. It waits for the balance test, which holds each P and N net's extracted capacitance within 1 % of the node's total capacitance, and for the 40-sample imbalance row (``yucsize:review:DR17``).
   * - DR18
     - The CI budget adds up to 63 minutes
     - With its 10 minute reserve the budget came to 63 minutes against 60. On two cores a three-corner trial needs two rounds, about 4 s in all, so 150 trials need about 10 minutes where 8 were booked, and the four sizing faults each rebuild views, layout and extraction before their benches. The bench line was booked high, since the transients of the three corners come to about 970 CPU-seconds, about 8 minutes on two cores.
     - medium
     - Refinement is given 10 minutes, benches 12 and faults 9, so the table adds up to 60 with the 10 minute reserve. One trial and one fault build are timed on two cores, and the trial count is set to what fits.
     - Partly built. ``.ci/run`` prints the wall time of each step. The timing of one refinement trial and one fault build on two cores waits for the refinement and the sizing faults (``yucsize:review:DR18``).
   * - DR19
     - Equation 7 was to be checked at resonance, and lacks gamma
     - Equation 7 gives the noise factor at the optimum source reactance, not at resonance. At gm = 31.4 mS, alpha = 0.8, gamma = 1.2, delta = 2.4, Cgs = 260 fF, Rs = 50 ohm, 4 GHz and Cex = 0, the model at resonance gives F - 1 = 0.414 and Equation 7 gives 0.293, so a correct tool misses its own invariant by 41 %. As printed, Equation 7 also has no gamma, which puts F - 1 low by that factor (0.244 here).
     - high
     - The tool codes Equation 7 with gamma and says so. The independent evaluation gives the noise factor minimized over the source reactance, which is held to Equation 7, and the noise factor at resonance, which is the predicted NF and is compared with the noise bench at c = 0 and at \|c\| = 0.4. The phase convention of the correlation is written down with the current directions.
     - ``tests/test_equation7.py`` codes Equation 7 with gamma and holds it against the device model minimized over X at c = +j0.4, within 1 % at eight fixed points, among them Cex = 0 and Cex = 240 fF (0.293 and 0.526), where the correlation fault moves F - 1 to 0.328 and 0.389. The same test gives 0.414 and 0.549 at resonance and shows that the printed form is low by exactly gamma. ``tests/test_half_noise.py`` holds the predicted NF against ``.noise`` of a half circuit (DR21).
   * - DR20
     - The kit's noise model is correlated, with the opposite phase
     - The plan took the PSP model as uncorrelated because a device's listed noise sources added up to its total, but the model correlates them through an internal node that one listed source drives, and it reports \|c\| = 0.47 at M1's bias (cigid). A lone-device probe at 4 GHz, with M1 at 2.55 mA and its drain at AC ground, gives 4.22e-22 A^2/Hz of drain noise with the gate AC-shorted, 4.89e-22 with a 2.75 nH inductor and 3.75e-22 with 61 fF. The kit's c is thus about -j0.47 in the plan's convention, the opposite of the +j0.4 of the printed Equation 7. At the worked point the tool would predict that correlation raises F - 1 at resonance by 17 % (0.549 against 0.469 at c = 0), while the kit lowers it by 17 % (0.390).
     - high
     - The Equation 7 test keeps c = +j0.4, and the plan states that this is the opposite of the kit's phase. The predicted NF takes the kit's gamma, delta and c from sid, sig and cigid, with the phase coded as c = -j cigid, because cigid is clipped to 0 to 1 and carries no sign. A test holds the tool's device noise model against ngspice at the probe's three gate terminations within 10 %, where the flipped phase is about 20 % off, and a second correlation fault entry flips the phase.
     - ``tests/test_device_noise.py`` runs the probe at tt with M1 at 2.55 mA and 4 GHz: ngspice gives 4.24e-22, 4.82e-22 and 3.84e-22 A^2/Hz with the gate shorted, on 2.74 nH and on 58.5 fF, so the capacitive case is the quieter. The device noise model with c = -j cigid gives 4.16e-22, 4.56e-22 and 3.82e-22, each within 10 %, and the flipped phase is 21 % and 19 % off in the inductive and capacitive cases. The ``correlation_phase`` fault sets c = +j cigid and is caught by ``make check-device-noise`` in ``signoff run``.
   * - DR21
     - The predicted NF leaves out the losses that set it
     - The plan used the device model's noise factor at resonance as the block's predicted NF. At the Q = 15 sizing at ss_hot the device alone gives F - 1 of about 0.26, Lg's loss takes it to 0.65, the 5 kohm Rg to 0.88 and the whole half circuit to about 1.40 (3.8 dB). A correct tool would then miss its own factor-of-2 comparison with the noise bench by a factor of 5.
     - high
     - The predicted NF is the noise factor of the whole half circuit, with every lossy element (Rg, Cgd, the pad and gate capacitance, the cascode and the load) taken at its maximum over the band. The device model carries only the Equation 7 invariant.
     - ``tests/test_half_noise.py`` runs a half circuit with ideal lossy elements (Q of 15 spirals, MIM Q of 50, 5 kohm Rg) and the kit's M1 and M2 at tt through ngspice ``.noise`` with a noiseless source, and holds the whole half-circuit model of the same circuit within 30 % on F - 1 at 3.1, 4 and 5 GHz. It gives 0.739 against 0.761 at 4 GHz and a band maximum of 3.13 dB against 3.17 dB, with Lg the largest share (29 %).
   * - DR22
     - The NF invariant is an identity
     - The minimized device model equals Equation 7 for every sizing to 1e-15, even with omega_T Ls 10 % off, because Ls moves only the optimum X. Held that way, the invariant can never refuse a sizing. The figure that matters is the noise at the sized network's own X, 0.261 against 0.179 from Equation 7 at the Q = 15 point and 0.414 against 0.293 at the worked point.
     - medium
     - F - 1 is quadratic in X for any c and any Ls, so the split into Equation 7 + gn (X - Xopt)^2 refuses nothing and is only printed. The predicted NF is tied to Equation 7 through its own code. With the losses, Rg, Cgd and the cascode's noise off and the device at c = +j0.4, the half-circuit noise code minimized over X must give Equation 7 within 1 % at every corner with that corner's table values.
     - ``tests/test_half_noise.py`` runs the whole half-circuit code with its losses, Rg, Cgd, Cgb, the pad and gate-net capacitance, the shunt resonator, Cc and the cascode's noise out and c = +j0.4, minimized over X, and holds it within 1 % of Equation 7 at tt, ss_hot and ff_cold with each corner's table values for M1 (F - 1 of 0.0506, 0.0502 and 0.0537 from both).
   * - DR23
     - The cascade check with an ideal mixer cannot fail
     - A noiseless, linear mixer zeroes the second terms of Equations 1 and 2, so Friis and the simulated cascade both return the LNA's own NF and IIP3 for any G. A tool that takes 17.5 dB as a linear gain, forgets to square the voltage gain or doubles it shows no error. The plan's G, the squared voltage gain from the LNA's input, is also four times too large, because Friis needs G against the source EMF. With F1 = 2.40, 17.5 dB of gain and a mixer of 19 dB NF referred to 100 ohm, G = 56.2 gives a cascade NF of 5.8 dB where the correct G = 14.0 gives 9.0 dB.
     - high
     - G = \|vout / vs\|^2 with EMF intercept amplitudes. The cascade bench uses a behavioural mixer with a conversion gain, an input noise voltage and a cubic term near the LNA's own. The mixer's intercept at its gate is \|vout / vs\| times the LNA's EMF intercept, because an intercept set from the voltage gain of Equation 4 lets a halved G move the cascade IIP3 by only 0.46 dB. G doubled or halved then moves the cascade NF by 1.35 to 2.3 dB and IIP3 by 1.25 to 1.76 dB. The bench runs at tt, because at 85 C the mixer's noise resistor alone moves F2 by 0.9 dB.
     - ``tests/test_cascade.py`` holds Equations 1 and 2 against hand calculations (G = 14.06 gives 9.02 dB, the wrong G = 56.2 gives 5.79 dB) and, with the mixer's term of Equation 2 at 30 times the LNA's (DR40), G doubled moves the cascade NF by -1.87 dB and IIP3 by -2.94 dB, and G halved by +2.30 dB and +2.87 dB. ``make check-cascade``, which ``make test`` runs, holds the simulated cascade of the uwb_lna schematic and a behavioural mixer at tt against Equations 1 and 2 within 0.5 dB, and requires G doubled and halved to miss by more than 0.5 dB on both NF and IIP3. In the run on ``.ci/run`` on a fresh clone of commit 9686f6b the cascade read 5.02 dB and -12.60 dBm against 5.02 dB and -12.62 dBm from the equations, G doubled gave 3.89 dB and -15.56 dBm and G halved 6.67 dB and -9.75 dBm. ``tests/test_cascade_bench.py`` shows that a noiseless linear mixer fails the check. The ``cascade_gain_unsquared`` fault takes G as \|vout / vs\| in the sums, and ``signoff run`` reports it caught.
   * - DR24
     - S11 binds together with NF
     - The plan concluded from its joint-corner estimates that S11 does not bind. In each of the four sizings S11 ends on its -12.5 dB bound, so the optimizer trades it against NF, and the Q = 15 sizing has no slack on either row before extraction.
     - medium
     - S11 and NF at ss_hot are treated as binding together, and both are tracked through closure after extraction. The yucsize architecture gives the NF cost of each dB of S11 margin in its section Budgets.
     - Not built yet. It waits for the datasheet's table of predicted and extracted S11 and NF at every corner (``yucsize:review:DR24``).

Findings raised after the equation core
---------------------------------------

These findings were raised against the plan after the equation core was built, and the plan holds the fix for each. All eight are covered by the tests and runs given.

.. list-table::
   :header-rows: 1
   :widths: 6 16 30 8 24 24

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - The closed forms leave out the junction capacitances
     - The record of d1c72a1 predicts a least gain of 18.35, 17.51 and 19.00 dB at tt, ss_hot and ff_cold, and the same half in ngspice gives 16.22, 15.12 and 17.21 dB, at 4.9 to 5 GHz. The kit's model puts about 36 fF of junction on the output, 81 fF on M1's drain and 50 fF on its source, and the tables hold none of it.
     - high
     - The tables store cjd and cjs at their bias, M2 is looked up at its own source-bulk voltage, and the closed forms, the noise model and the start-up model include the junctions. A half check holds the prediction within 1 dB of S11, 0.7 dB of gain and 0.3 dB of NF at every corner.
     - ``tests/test_gmid.py`` holds the table's drain-bulk and source-bulk capacitance (junction plus PSP's intrinsic cbd and cbs) against an AC run of an 88-finger device with source, drain and bulk apart at one bias per corner, M2's at VSB 0.47 V at ss_hot, within 5 % (40.57 against 40.57 fF and 56.10 against 56.10 fF at tt), and refuses a point just past either VSB edge. ``tests/test_halfcheck.py`` runs the half check on the record of d1c72a1: the least gain agrees with ngspice within 0.24 dB at every corner with the junctions in and misses by 1.49 to 2.19 dB with them taken out.
   * - DR26
     - The diode replica does not hold M1's current at ss_hot
     - Mb runs at VDS = VGS while M1's drain sits lower, so the half draws 2.35 mA at ss_hot against 2.64 mA at tt, and gm falls from 30.8 to 27.1 mS where NF binds.
     - high
     - The replica holds M1's current within 3 % of tt at every corner for a fixed DAC current, and the sizing treats it as part of the design.
     - The replica is a loop (``yucsize/replica.py``): Mb under a slice of M2 with its gate on VCAS, so Mb's drain follows M1's, fed from y, with a level-shift resistor and a start-up clamp from y to VB. ``tests/test_replica.py`` and ``tests/test_size.py`` hold the half current at the three corners within 3 % of tt and refuse a case just past 3 %. The committed record draws 2.510, 2.481 and 2.537 mA at tt, ss_hot and ff_cold in ``make size``'s operating-point runs (-1.2 % and +1.1 %), where the diode replica of d1c72a1 gives -10.7 % and +8.7 %.
   * - DR27
     - The kit's inductor estimates are defaults, not estimates
     - The PCell sets lEstim and rEstim as fixed defaults (33.303 pH and 577.7 mohm), true of its default geometry alone, so a comparison at other geometries would fail a correct model or pass one tuned to the defaults.
     - medium
     - lEstim and rEstim are compared at the default geometry only. Other geometries are held to a second, separately coded inductance formula within 10 % and to a hand calculation of the DC resistance from the drawn path within 5 %.
     - ``tests/test_inductor.py``. At the default geometry (w 2, s 2.1, d 15.48 um, one turn) the model's DC resistance is 648 mohm against rEstim's 577.7 mohm, within 25 %. Its inductance is 50.7 pH against lEstim's 33.3 pH. The winding alone gives 35.1 pH, and the model adds 15.5 pH for the lead pair that the PCell draws between its pins, so that case stays as a listed miss (``yucsize:miss:inductor_lestim``). The current-sheet expression with the leads as a two-bar line agrees with the model within 1.4 % for Lp, Lg, Ls and LL of the committed record and for two more geometries of two and four turns, and is 11.5 % off for one thin turn, a listed miss (``yucsize:miss:one_turn_current_sheet``), where the single-loop expression agrees within 3.8 %. The DC resistance agrees with the GDS of the kit's PCell read back within 0.05 % for one turn, two turns and Lp.
   * - DR28
     - The sizing sees a spiral as L and R only
     - The benches simulate every spiral with the pi model, whose oxide capacitance and substrate branch sit on each terminal, while the sizing took only the resistance. At LL's output end this costs about 2 dB of gain at 4 GHz that the prediction would not see.
     - high
     - The closed forms, the noise model, the start-up model and the half check take every spiral's whole model at its solved geometry and at each corner.
     - ``tests/test_match_spirals.py`` holds the closed forms with each spiral's pi model against the nodal network to 1.5e-15, and ``tests/test_halfcheck.py`` holds the committed record's prediction against ngspice with ``models/inductor2.spice`` at every corner: worst S11 within 0.82 dB, least gain within 0.13 dB and greatest NF within 0.18 dB. The half check also showed that the model file's temperature-scaled resistors were noiseless B sources in ngspice, and ``tests/test_inductor.py`` now holds the model's port noise to 4kT Re(Z) within 1 % at ss_hot and ff_cold.
   * - DR29
     - Wiring estimates read from steps that run later
     - The estimates on RFIN, the gate net and the output were to come from extractions that run after the sizing, and are never committed, so a fresh clone has nothing to read and the record would depend on itself.
     - medium
     - The estimates are a committed input that names the run each figure came from, with the spirals' own capacitance taken out, refreshed by a command outside ``make``.
     - ``design/uwb_lna/estimates.yaml`` is committed and names the run of each part, and ``python -m yucsize.estimates --refresh`` rewrites it outside ``make``. ``make size`` reads it, and sign-off's ``rebuilt`` check holds the record built on a fresh clone to the committed one. ``tests/test_estimates.py`` refuses a missing or garbled file and holds the netlist sums to hand counts with the spirals' own metal left out.
   * - DR30
     - The inductor's DC resistance test leaves out TopMetal1
     - For two turns or more, inductor2 runs its leads and crossings on TopMetal1 through TopVia2 arrays, so a TopMetal2-only figure is at least 22 % low and overstates Q at ss_hot.
     - medium
     - The model and the hand calculation count every layer of the series path, vias included.
     - ``tests/test_inductor.py`` draws the kit's PCell, reads back each metal's area and the TopVia2 cuts, and holds the model's DC resistance to the sum within 5 %. For w 8, s 2.1, d 100 um and two turns the GDS gives 1.0586 ohm of TopMetal2, 0.3005 ohm of TopMetal1 and 0.2750 ohm of TopVia2 (64 cuts in 4 arrays), 1.6341 ohm in all, against the model's 1.6338 ohm. TopMetal2 alone is 35 % low and is refused by the same test.
   * - DR31
     - A replica that follows M1's drain is no longer a diode
     - A replica whose drain is held at M1's drain voltage cannot be diode-connected, so VB becomes the output of a loop, while the start-up model still charges VB through a diode.
     - medium
     - The sizing chooses the replica circuit, counts its current in the 0.3 mA allotment and models it in the start-up model, held by a transient within 10 %.
     - ``tests/test_startup.py`` runs the replica loop that ``replica.choose`` gives for M1 and M2 of the record of d1c72a1, VB and both gates at ss_hot in ngspice against the start-up model: VB reaches 50 % and 90 % of its settled value at 18.76 and 45.55 ns against 19.28 and 46.46 ns, and each gate at 27.61 and 57.48 ns against 28.31 and 58.49 ns, within 10 %, and the model scaled by 0.8 or 1.25 is caught. The sizing counts the loop's source and the mirror branch that feeds it, twice the source, in the 0.3 mA allotment.
   * - DR32
     - The half check of the first record would fail for the wrong reason
     - A half check against the predictions stored in the record of d1c72a1 fails on gain whether or not the junctions are added, since those predictions came from the old closed forms.
     - medium
     - The half check recomputes the prediction from the record's sizes with the current equation core, and on that record its gain part passes with the junctions and fails without them.
     - ``python -m yucsize halfcheck RECORD`` recomputes the prediction from the record's sizes with the current equation core and prints it beside ngspice and the stored prediction. ``tests/test_halfcheck.py`` holds the gain part of the record of d1c72a1 passing with the junctions and failing without them.

Findings raised after the first benches and the joint sizing
------------------------------------------------------------

These findings were raised against the plan after the op, sp, ac and noise benches and the joint sizing were built, and the plan holds the fix for each. The review that raised them gives no severity. Where the covering test or run does not exist yet, or exists in part, the finding stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 16 30 24 24

   * - ID
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - DR33
     - The replica loop leaves the DAC output no room at ss_hot
     - The loop built first puts y 50 mV under VDD at ss_hot and 1.08 V, and above VDD at ss, -40 C and 1.08 V, because Rlvl's shift follows the rppd corner and VB rises as the slow NMOS gets colder, so a PMOS mirror output feeding y sits in triode.
     - The loop and the DAC output are designed together, with the source into the loop at least 50 mV in saturation at all 32 codes at ss_hot and 1.08 V, and the half current within 3 % of tt at every corner.
     - Not built yet. The saturation check over the 32 codes waits for bias_dac5 (``yucsize:review:DR33``).
   * - DR34
     - The schematic is compared with a prediction of another circuit
     - ``yucsize compare`` held the schematic against predictions with 214 fF of wiring estimates per half that the schematic does not hold. At ff_cold it read 1.50 on \|S11\| and opposite shifts from tt and still said it held.
     - The record holds the prediction without the wiring estimates beside the one with them, and compare takes the one for the netlist it reads.
     - ``make size`` writes ``network.predicted_without_estimates`` beside ``network.predicted``, and ``yucsize compare`` reads the first for the schematic netlist and the second for the extracted one, refuses any other netlist and says which it read. On the sign-off run of ``.ci/run`` on a fresh clone of commit 9686f6b it held \|S11\| at 1.05 to 1.14 times the prediction with shifts of the predicted sign (+26.0 % against +29.6 % at ff_cold), the gain at 1.02 to 1.03, F - 1 at 0.82 to 0.83, the current at 0.99 to 1.00 and t_ready at 0.99. ``tests/test_compare.py`` passes one values table against one section and fails it against the other.
   * - DR35
     - The sizing's targets are constants of the tool
     - A specification with a lower supply limit is sized to the tool's own 5.4 mA, and its start-up share and the frequency of the spirals' Q are constants too.
     - Every target and frequency follows from the specification.
     - Not built yet. It waits for the refinement issue (``yucsize:review:DR35``).
   * - DR36
     - Stability is never checked
     - The block has 25 to 26 dB of gain peak near 5 GHz and eight spirals, and no run looks outside 3.1 to 5 GHz.
     - The sp bench sweeps 0.1 to 20 GHz and prints the least mu of the differential and common-mode two-ports, which a row of the project's configuration holds at 1 or more at every corner.
     - In part. The sp bench of ``signoff run`` sweeps 0.1 to 20 GHz at 50 points a decade, and the rows ``stability_dd`` and ``stability_cc`` of ``signoff/uwb_lna.toml`` hold the least mu of Sdd and Scc at 1 or more. On the schematic in the sign-off run of ``.ci/run`` on a fresh clone of commit 9686f6b both read 1.058, 1.056 and 1.061 at tt, ss_hot and ff_cold, at 20 GHz. ``tests/test_stability.py`` and ``tests/test_bench.py`` hold the measurement on a matched attenuator (1/k^2), a resistive pad through the sp deck (1.634 at 20 GHz, as by hand), a negative-resistance input (0.333, a miss), values 1e-3 either side of 1 and broken files. The rows' layout items wait for uwb_lna's layout (``uwb_lna:spec:stability_dd``, ``uwb_lna:spec:stability_cc``).
   * - DR37
     - The spirals' mutual inductance is not modelled
     - klayout-pex extracts capacitance only, so no run holds the magnetic coupling between spirals, which reaches 0.041 with LL 10 um from Lg.
     - The layout holds every pair of spirals under a coupling bound that a half-circuit run shows to be harmless, computed from the drawn geometry.
     - Not built yet. It waits for the layout of uwb_lna (``yucsize:review:DR37``).
   * - DR38
     - M1's current follows the DAC output less the level-shift sink
     - Mb carries the source into y less a fixed 50 uA, so codes 0 to 6 give no current and code 31 2.53 times the nominal.
     - Mb receives the DAC current alone, and the level shift draws its current from outside the balance at VB.
     - Not built yet. It waits for bias_dac5 (``yucsize:review:DR38``).
   * - DR39
     - The highest code's current is more than lna_core is drawn for
     - A DAC spanning 0 to twice the nominal gives 4.92 mA per half at code 31 at ff_cold, above the 3.83 mA that lna_core's drain straps are drawn for.
     - A fixed half of the nominal current and 32 units of 1/32 of it, so the codes span 0.5 to about 1.47 times the nominal.
     - Not built yet. It waits for bias_dac5 (``yucsize:review:DR39``).
   * - DR40
     - The cascade IIP3 check assumes that the two IM3 products add in phase
     - With the mixer's term of Equation 2 equal to the LNA's, the phase between the two IM3 products moves the cascade IIP3 by 1.5 dB at 90 degrees, and M1 is expansive at its bias.
     - The mixer's intercept at its gate is set so that its term of Equation 2 is 30 times the LNA's, which bounds the phase error to 0.29 dB.
     - ``yucsize.equations.cascade.behavioural_mixer`` sets the mixer's intercept at \|vout / vs\| times the LNA's EMF intercept over the root of 30, and ``tests/test_cascade.py`` holds the ratio of the two terms at 30. In the run of ``make check-cascade`` on ``.ci/run`` on a fresh clone of commit 9686f6b the simulated cascade IIP3 lay 0.02 dB from Equation 2.
   * - DR41
     - The current-steering DAC breaks the allotment and the off state
     - A 1:1 mirror with its dump to VDD draws about 380 uA at code 16, and units steered to the dump draw about 250 uA with EN low.
     - EN opens both switches of every unit with the gate line kept biased, and the mirror gains so that the DAC runs at a fraction of the loop's current.
     - Not built yet. It waits for bias_dac5 (``yucsize:review:DR41``).
   * - DR42
     - The refined record depends on versions that nothing pins
     - The record is compared byte for byte while the environment installs the newest releases, whose seeded searches need not give the same points.
     - A committed lock file of exact versions, and the record names the versions that sized it.
     - Not built yet. It waits for the refinement issue (``yucsize:review:DR42``).
   * - DR43
     - Sign-off cannot see an error in the project's own spiral model
     - Every run takes the spirals from ``models/inductor2.spice``, and an EM simulation held apart from the project puts the model's Q at 4 GHz 23 % to 36 % too high for 10 to 15 um conductors.
     - The model's capacitance, inductance and AC loss are each held to a second computation that shares none of its assumptions.
     - Not built yet. It waits for the spiral model issue (``yucsize:review:DR43``).
   * - DR44
     - A filament check of the series loss cannot find the Q gap
     - A filament computation puts the model's series resistance within about 10 % for most of the record's spirals, so the gap lies in the capacitance and the inductance.
     - R, L and the self-resonance are each held to their own second computation, with a narrow case where the ladder is 27 % high.
     - Not built yet (``yucsize:review:DR44``).
   * - DR45
     - A per-geometry fit tested at its own fit points
     - A branch fitted at 3.1, 4 and 5 GHz and tested there passes by construction, and a fit per geometry cannot be written into the model file.
     - One closed-form AC factor fitted over the solver's range and tested away from its fit points.
     - Not built yet (``yucsize:review:DR45``).
   * - DR46
     - A self-resonance limit of 2.5 times the band edge cannot be met by LL
     - No 4.46 nH geometry within 300 um resonates at 2.5 times 5 GHz once the inter-turn capacitance is added.
     - The limit is set per role, a margin for Lg and Ls, none for Lp and LL beyond their tanks.
     - Not built yet (``yucsize:review:DR46``).
   * - DR47
     - A segmented model that shares the model's capacitances proves nothing about them
     - A segmented model built from the same per-length capacitances cannot catch a wrong inter-turn capacitance, and the pi model's half-and-half oxide is right for neither a floating nor a grounded port.
     - The inter-turn capacitance from klayout-pex on parallel lines, the half-turn order from the PCell's GDS, and the oxide as Cox/6, 2 Cox/3 and Cox/6.
     - Not built yet (``yucsize:review:DR47``).
   * - DR48
     - A wide-bar skin limit fails a correct filament solver
     - Current crowds to a strip's edges, so its resistance stays above the two-face value, and a test that asks for the two-face value pushes the solver to the model's assumption.
     - The solver is tested on a round conductor against the Bessel-function closed form.
     - Not built yet (``yucsize:review:DR48``).

The two figures of DR13 follow from the envelope 1 - exp(-t / 120 ns): it reaches 10^(-1/20) of final at 120 ln(1 / 0.109) = 266 ns, and 10^(-1/20) of its value at 200 ns at 154 ns.
