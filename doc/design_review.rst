Design review table
===================

The plan of yucsize was reviewed once before any design work, and the findings are listed in the project's design review of the architecture. This table keeps each finding with the test or run that covers it in this project. Where that test or run does not exist yet, the finding stands in ``signoff/pending`` under the key given, and CI prints it.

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
     - Not built yet. The operating-point checks of VB and port DC current come with the benches (``yucsize:review:DR1``).
   * - DR2
     - NF bench source at 317 K
     - ngspice adds TNOM to a resistor's instance temp, so the source sits at 317 K and F - 1 reads low by 290/317. A block at 5.27 dB reads 5.0 dB.
     - medium
     - Noiseless source resistors and F = 1 + input-referred noise / (4 k 290 Rs).
     - Not built yet. The NF measurement test on a 6 dB pad at 85 C and -40 C comes with the noise bench (``yucsize:review:DR2``).
   * - DR3
     - M1 width cut survives a derived replica
     - With Mb derived from M1, cutting M1 also cuts Mb, the current density holds and gain and NF barely move.
     - medium
     - The record holds Mb on its own, and the fault cuts M1 to a quarter with Mb unchanged.
     - Not built yet. The record already holds every device on its own (M1, M2 and the dummy in this release, checked by ``tests/test_size.py``). The two fault entries wait for Mb and the benches (``yucsize:review:DR3``).
   * - DR4
     - Ls halved lands at the S11 edge
     - omega_T Ls falls to 25 ohm, and in one sizing S11 missed by only 0.19 dB at one corner, so a sizing with more margin passes.
     - medium
     - A second fault entry that re-checks omega_T Ls = Rs on the rebuilt record.
     - Not built yet (``yucsize:review:DR4``).
   * - DR5
     - Correlation sign flip is invisible
     - Flipping the 2|c|p alpha chi term moves F by 0.19 % at p = 0.55, inside the 1 % tolerance.
     - medium
     - The fault negates the term where it appears, and the test compares F - 1 with an independent evaluation at points that include Cex = 0.
     - Not built yet (``yucsize:review:DR5``).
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
     - Not built yet. This release sweeps only id and gm at tt. The Cgg and Cgd test against an AC Y-parameter run comes with the three-corner tables (``yucsize:review:DR7``).
   * - DR8
     - S11 worst corner is ff_cold
     - A network sized at tt to -14.1 dB reads -10.3 dB at ff_cold, and per-parameter bands can break omega_T Ls = Rs jointly.
     - medium
     - An S11 target of -12.5 dB at every corner before extraction, Ct set by the band match first, and the invariants held as constraints in refinement.
     - Not built yet (``yucsize:review:DR8``).
   * - DR9
     - No step writes the extracted netlist
     - Sign-off simulates a cell with inductors only from its ``extracted`` netlist, which no step wrote, so every uwb_lna row fails on a fresh clone.
     - high
     - ``yucsize.extract`` runs klayout-pex after the layout, and every sizing fault builds with ``make views layout extract``.
     - Not built yet. ``make extract`` exists and runs in CI after the layout, but no cell holds inductors, so klayout-pex is not run (``yucsize:review:DR9``).
   * - DR10
     - CI budget booked to the wrong steps
     - The budget summed to exactly 60 minutes with no reserve, gave 12 minutes to checks of about 20 s, and left refinement unbounded.
     - medium
     - A budget table with a bounded trial count, 18 minutes of benches and a 10 minute reserve, and a wall time printed for every CI step.
     - ``.ci/run`` prints the wall time of each step (environment, sweep, sizing, views with layout and extraction, pytest, signoff). A run of ``.ci/run`` on a fresh clone with an empty HOME, held to two cores with taskset, took 47 s in all, of which signoff took 24 s and pytest 6 s.
   * - DR11
     - Cbyp trade does not exist
     - VB is shared by both halves, so it is a virtual ground for the differential signal and Cbyp cannot move Sdd11. Sizing it as a series reactance gives 26 pF and a start-up past 200 ns.
     - medium
     - Cbyp sized for the common mode and start-up only, with the VB node near 10 pF.
     - Not built yet (``yucsize:review:DR11``).

Second review of the plan
-------------------------

A second reading of the plan and the specification found three more cases. None was simulated, because each concerns a part that is not built yet. Each held when it was worked by hand, so each is entered here with the rule that the part must follow and a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Rule for the part
     - Covered by
   * - 1
     - The locked table raises topmetal_rsh_factor to 1.1 at ss_hot, and the metal also gains about 20 % of resistance at 85 C, yet the inductor model takes only geometry. At ss_hot every spiral then keeps its nominal loss, about 1.3 times too little, so NF, gain and S11 read too good at the corner that matters.
     - ``models/inductor2.spice`` and the sizing equations multiply the spiral's series resistance by topmetal_rsh_factor and by a metal temperature coefficient, and a test shows a spiral's resistance change between the three corners as expected.
     - Not built yet (``yucsize:review2:1``).
   * - 2
     - If the start-up run ends 200 ns after EN and the gain settles with a 120 ns time constant, the gain at the end of the run is 81 % of final. Taken as the settled value, it puts the 1 dB point at 154 ns, while the true ready time is 266 ns. No slow block could ever read above 200 ns.
     - The startup bench takes the settled amplitude from a separate short transient that starts from the EN-high operating point with the same tone, and fails when the start-up run never comes within 1 dB of it. Its measurement test uses an envelope whose ready time is 266 ns.
     - Not built yet (``yucsize:review2:2``).
   * - 3
     - The pi model holds each spiral's oxide capacitance, and the klayout-pex extraction holds capacitance on the same metal, so tens of femtofarads per spiral can appear twice on RFIN, the gate and the outputs. Closure would then tune Cp, Cex and the load around capacitance that is not there.
     - Each spiral's capacitance is counted once. In extracted runs the model leaves out what the extraction already holds for that spiral, and a test holds a lone extracted spiral's total capacitance against the pi model alone.
     - Not built yet (``yucsize:review2:3``).

The two figures of case 2 follow from the envelope 1 - exp(-t / 120 ns): it reaches 10^(-1/20) of final at 120 ln(1 / 0.109) = 266 ns, and 10^(-1/20) of its value at 200 ns at 154 ns.
