# yucsize

yucsize sizes duty-cycled UWB receive front ends on IHP SG13G2 1.2 V CMOS. It reads the block's YAML specification and corner list, sweeps its own gm/ID tables in ngspice, writes a sizing record, and from that record draws every view that sign-off needs: an xschem schematic and its SPICE netlist, and a layout drawn with klayout.db around the kit's PCells. The block it is proven on is `uwb_lna`, a differential cascode LNA with inductive source degeneration and a 5-bit bias DAC.

This release builds two cells through layout and sign-off: `lna_core`, the input and cascode pairs, and `lna_input`, one half's input network with the first spirals. The whole block `uwb_lna` exists as a schematic, with its op, sp, ac, noise, iip3 and startup benches judged by sign-off at three corners, a stability sweep to 20 GHz, a check of the receiver cascade against a behavioural mixer, and ideal stand-ins where bias_dac5 will sit. It also holds the device tables at three corners, the equation core (noise, input match, gain and start-up), the first sizing of the passives, the invariant check of a sizing record, the project's own model of the kit's inductor2 spiral and the klayout-pex extraction of cells that hold spirals. Everything else of the specification is listed in `signoff/pending`.

## Setting up

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), a Python 3.12 interpreter, xschem, ngspice, KLayout, Magic, netgen and `signoff`. Two commands do all the work:

    make
    make test

`make` installs uv with pip, creates the virtual environment `.venv` from the machine's Python 3.12 (uv cannot download one here), installs the project with its imports, sweeps the device, writes a fresh sizing record under `build/views/` and builds every view there from the committed record. `make test` runs `make check-record`, pytest, `make check-cascade`, then `signoff run signoff/uwb_lna.toml`, then `make compare`.

xschem exits without a netlist when your HOME has no `.xschem` folder, so the views step creates one there if it is missing. CI creates it too, because it runs with an empty HOME.

### Sign-off

`signoff` is a tool the project needs and does not contain. It runs the kit's KLayout DRC deck, Magic and netgen for LVS, the extraction and the benches, and it plants the project's faults in copies of the tree. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, so the block is not signed off yet. Every row of that list is printed by CI with its reason.

### Python packages

The project imports PyYAML, numpy, scipy, sympy, jinja2, spicelib, klayout and scikit-rf (for the sp bench's mixed-mode conversion), all from PyPI. It also installs klayout-pex 0.11.1 from PyPI, whose `kpex` command `yucsize.extract` runs, because sign-off simulates a cell that holds spirals only from the project's own extraction. The plan also names Optuna. It is not installed yet, because no part of this release imports it.

## The flow

| Step | Command | Writes |
|---|---|---|
| sweep | `make sweep` | `build/gmid/<device>_<corner>.npz`, the tables of sg13_lv_nmos and sg13_lv_pmos at tt, ss_hot and ff_cold, and `build/gmid/index.json` |
| size | `make size` | `build/views/sizing.yaml`, the sizing record just computed |
| views | `make views` | `build/views/lna_core.sch`, `build/views/lna_input.sch`, `build/views/uwb_lna.sch` and their netlists `build/views/*.spice`, the cell symbols in `build/views/symbols/` and the bench decks `build/views/op.sp`, `sp.sp`, `ac.sp`, `noise.sp`, `iip3.sp` and `startup.sp`, from the committed record, and the spiral model `build/views/inductor2.spice` |
| layout | `make layout` | `build/gds/lna_core.gds` and `build/gds/lna_input.gds`, from the committed record |
| check-record | `make check-record` | nothing; refuses a committed record that breaks an invariant |
| half check | `python -m yucsize halfcheck RECORD` | `build/halfcheck/<corner>/`; prints a record's half in ngspice beside the equation core at every corner |
| estimates | `python -m yucsize.estimates --refresh` | `design/uwb_lna/estimates.yaml`, outside `make`, from the layout and extraction of the current tree |
| extract | `make extract` | `build/extracted/lna_input.spice`, the klayout-pex extraction of the cell that holds spirals |
| check-cascade | `make check-cascade` | `build/cascade/<stage>/`; holds the simulated cascade of uwb_lna and a behavioural mixer against Equations 1 and 2 |
| compare | `make compare` | nothing; holds sign-off's schematic figures against the record's predictions |
| commit-views | `make commit-views` | the committed record `design/uwb_lna/sizing.yaml`, the schematics and symbols in `design/uwb_lna/`, their netlists in `cells/`, the decks in `benches/` and the model `models/inductor2.spice` |

### Device tables

The sweep runs sg13_lv_nmos and sg13_lv_pmos at tt, ss_hot and ff_cold, each corner's MOS section and temperature taken from `specs/corners.yaml`. One deck covers one device type, corner, length and source-bulk voltage, with one device for each finger count on a shared gate and drain and the bulk held below the source, so there are 105 decks. They run side by side in processes of their own, one ngspice thread each, as many at a time as the cores this process may use. For the PMOS device the gate and drain voltages are negative, and the tables hold magnitudes.

| Axis | Points |
|---|---|
| VGS | 0 to 1.2 V in 5 mV steps |
| VDS | 0 to 1.2 V in 50 mV steps |
| L | 0.13, 0.18, 0.26, 0.5 and 1 um |
| Fingers | 1, 4, 16, 64 and 128 of 2.5 um |
| VSB | 0, 0.25, 0.5, 0.75 and 1 V (sg13_lv_nmos), 0 and 0.5 V (sg13_lv_pmos) |

Each table stores the PSP model's operating-point outputs ids, gm, gds, vdss, cgs, cgd, cgg, cgsol, cgdol, sid, sig, cigid, and the junctions cjd and cjs with the intrinsic bulk charge's share on drain and source, cbd and cbs. The model's cgs, cgd and cgg are intrinsic only, so the lookup adds the overlaps (Cgs = cgs + cgsol, Cgd = cgd + cgdol, Cgg = cgg + cgsol + cgdol). gdo is gds at VDS = 0 and the same VGS. The noise parameters follow Equations 5 and 6 of the reference paper on the fully optimized UWB receiver front end (Section 4.1): gamma = sid / (4kT gdo) and delta = 5 gdo sig / (4kT omega^2 cgs^2) with the intrinsic cgs. The model reports sig at 1 kHz, so the gate noise at f is sig (f / 1 kHz)^2. cigid is the magnitude of the gate-drain noise correlation, clipped to 0 to 1 and without a sign.

`gmid.load(device, corner).at(vgs, vds, l, fingers, vsb)` interpolates linearly in all five axes, and `gmid.Slice` folds the length and finger axes first for the sizing's many lookups at one size. A point outside the grid is refused, never extrapolated. A missing, cut-short or garbled ngspice output, or a stored table that is missing, damaged or of another device, stops the step with the file named. The drain-bulk and source-bulk capacitance of an 88-finger device (cjd + cbd, cjs + cbs) agrees with an AC run with source, drain and bulk apart within 0.2 % at one bias per corner, M2's bias at VSB 0.47 V at ss_hot among them (40.57 and 56.10 fF at tt).

In `tests/test_gmid.py`, the table's Cgg, Cgd and gm of an 88-finger device at an off-grid VGS agree with an AC Y-parameter run at 100 MHz within 0.1 % for both devices at every corner (for example sg13_lv_nmos at tt, 259.84 fF and 91.64 fF). The saturation current of a 10 x 0.13 um device at |VGS| = |VDS| = 1.2 V and 27 C lies inside the range of the kit's process specification (Sections 2.1 and 2.2) at mos_tt, mos_ss and mos_ff for sg13_lv_nmos (479, 382 and 581 uA/um against 380 to 600). For sg13_lv_pmos it does at mos_tt and mos_ff (203 and 261 uA/um against 170 to 270), and misses at mos_ss with 161 uA/um. That case stays in the tests as a listed miss, because the corner library is the kit's.

The sizing record, the schematics, their netlists and the spiral model are generated and committed. `make size` writes the record under `build/views/` only, and `make views` and `make layout` read the committed record in `design/uwb_lna/`, never the tables, so a record patched by a sizing fault survives `make views layout extract` whatever the file times. Edit `yucsize/size.py` or the templates, never a committed view, then run `make commit-views` before you commit. Sign-off's `rebuilt` check compares each committed view with the one just built, and fails where you changed a generator without refreshing the committed copy. The sign-off configuration names the built netlist as the schematic of `lna_core`, so LVS always judges the layout against what the record gives.

## Joint sizing

`make size` sizes M1, M2, the replica loop and every passive of one half together over tt, ss_hot and ff_cold. A differential evolution search (seed 7, 60 generations of 110) takes M1's fingers (48 to 128, a multiple of 8) and length (0.13 or 0.18 um), M2's fingers and length, and Cex, Lg, Cc, Lp, Cp, LL and RL. Ls follows from omega_T Ls = Rs at tt, and Rg gives each gate a 7.5 ns time constant. Each device is looked up at its own bias with its junctions, M2 at its own source-bulk voltage, and M1's drain is where M2's gate-source voltage puts it under VDD. Each spiral is its inductor2 pi model at the geometry of greatest Q for its value, scaled from a library of 25 solved geometries during the search and solved exactly at the end. The search holds S11 below -12.5 dB and the gain above 17.5 dB at every corner, each with 0.3 dB to spare, keeps the gain within 4 dB over the band, and then seeks the least NF at ss_hot. The half current is the most that the supply target leaves, 5.4 mA less the 0.3 mA bias allotment over two halves, with 1 % kept for tracking. `make size` prints how many closed-form evaluations, spiral geometries and ngspice runs it used (7,827, 1,370 and 6 for the committed record, about 2 minutes on one core).

After the search, `make size` chooses the replica loop, simulates one half under it at each corner, scales Mb's current so that the highest corner sits just under the ceiling, and records the currents, M1's drain voltage and VB. Cbyp is then the largest of 1, 1.5, 2.2, 3.3, 4.7 and 6.8 pF whose start-up at ss_hot stays within 75 ns. The record holds every device on its own with its reason, each element with its band, the predicted figures at every corner, the NF shares at ss_hot, each spiral's geometry and the runs of the wiring estimates.

| Device | W (um) | L (um) | Fingers | Role |
|---|---|---|---|---|
| M1 (each half) | 160 | 0.13 | 64 | input device, four units of 16 fingers, ABBAABBA |
| M2 (each half) | 80 | 0.18 | 32 | cascode, gate on VCAS |
| dummy | 5 | 0.13 | 2 | one at each end of the M1 row |
| Mb | 5 | 0.13 | 2 | replica of M1, gate on VB |
| Mbc | 2.5 | 0.18 | 1 | replica cascode, gate on VCAS, so Mb's drain follows M1's |
| Mbk | 2.5 | 0.13 | 1 | start-up clamp from y to VB |

| Element | Value | Element | Value |
|---|---|---|---|
| Lp | 1.68 nH (w 22, s 2.1, d 197.39 um, 2 turns) | Cp | 725 fF |
| Cc | 2.99 pF | Lg | 2.67 nH (w 9, s 2.1, d 138.65 um, 3 turns) |
| Cex | 264 fF | Ls | 680 pH (w 16, s 4, d 265.07 um, 1 turn) |
| LL | 4.46 nH (w 11, s 2.1, d 223.46 um, 3 turns) | RL | 693 ohm |
| Rg | 2.13 kohm | Cbyp | 1 pF |
| Rlvl | 7.73 kohm | replica source, sink | 129.4 uA, 50 uA |

### Replica loop

A diode-connected replica runs at VDS = VGS while M1's drain sits one cascode VGS under VDD, so its current fell 11 % from tt to ss_hot. Mb's drain is therefore held by Mbc, a slice of M2 whose gate is on VCAS, and VB is the output of a loop. bias_dac5's output feeds node y, the top of Mbc, and a level-shift resistor Rlvl carries a fixed sink current from y down to VB, so y sits high enough above Mb's drain for Mbc to stay saturated. Mb then carries exactly the source less the sink, and M1 follows it through the finger ratio at every corner. Mbk, a diode from y to VB, is off once VB has settled and clamps y while VB charges. `replica.choose` sets Rlvl as the least that keeps y 25 mV above Mbc's drain plus its saturation voltage at every corner with each corner's rppd factor, and tries Mbc at M2's current density and at two and four times it, each in a process of its own, keeping the one that leaves y the most room under VDD. Until bias_dac5 is sized, ideal current sources stand in for its output and sink in every run of the sizing and the half check. The source and the mirror branch that feeds it, twice the source, count in the 0.3 mA allotment, so Mb is the largest of 4 and 2 fingers that fits.

| Corner | Half current (mA) | M1 drain (V) | VB (V) | y under VDD (mV) |
|---|---|---|---|---|
| tt | 2.510 | 0.545 | 0.573 | 243 |
| ss_hot | 2.481 | 0.405 | 0.609 | 50 |
| ff_cold | 2.537 | 0.681 | 0.546 | 427 |

The figures are `make size`'s operating-point runs of the committed record. The current stays within 1.2 % of tt, and with the currents of both halves and the allotment the block draws at most 5.37 mA. y sits only 50 mV under VDD at ss_hot, which bias_dac5's PMOS output must work in, so that stays open in `signoff/pending`. Colder slow corners leave less room, and at ss, -40 C and 1.08 V y lies above VDD, so no PMOS output can feed the loop there until the loop and bias_dac5 are designed together. The start-up model integrates VB through the loop, with y solved at each step, and `tests/test_startup.py` holds it against a transient of the replica, VB and both gates at ss_hot within 10 %.

### Predicted and checked figures

`python -m yucsize halfcheck RECORD` builds one half of a record in ngspice at the three corners, with the kit's devices, the replica of the record and each spiral as `models/inductor2.spice`, recomputes the prediction from the record's sizes with the current equation core, and prints both beside the prediction stored in the record. It exits with 1 where S11 is more than 1 dB, the least gain more than 0.7 dB or the greatest NF more than 0.3 dB from the recomputed prediction. A record of an older kind (a diode replica, spirals as plain L and R at spiral_q) is built as it was sized. The figures below are from `python -m yucsize halfcheck design/uwb_lna/sizing.yaml` on the record of commit 0f3c3e1, before any extraction.

| Corner | Worst S11, ngspice / predicted (dB) | Least gain (dB) | Greatest gain (dB) | Greatest NF (dB) | Start-up of VB and the gates, predicted (ns) |
|---|---|---|---|---|---|
| tt | -12.38 / -12.08 | 18.72 / 18.65 | 25.14 / 24.83 | 3.19 / 3.32 | 82.3 |
| ss_hot | -11.78 / -11.60 | 17.92 / 17.79 | 24.36 / 24.00 | 4.11 / 4.30 | 96.3 |
| ff_cold | -11.83 / -12.65 | 19.43 / 19.41 | 25.82 / 25.56 | 2.31 / 2.41 | 69.6 |

The record meets the gain target at every corner and the specification's S11, gain and NF limits, and misses four targets before extraction, each a row in `signoff/pending`: S11 by 0.9 dB at ss_hot, NF by 0.5 dB at ss_hot, the 4 dB flatness with 6.2 dB at tt, and the 75 ns start-up share with 96.3 ns at ss_hot. At ss_hot F - 1 is 1.69, of which M1's drain noise is 0.66, M2's 0.28, Lg 0.26, RL 0.16, Rg 0.09 and Cex 0.06. These figures replace the estimates in the Budgets section of the plan that rested on Q = 15 spirals and a diode replica: the half-circuit estimate, the tables of sizing aims and of S11 targets against NF, and the figures of the record of d1c72a1.

The record of d1c72a1 is kept as a test case (`tests/cases/halfcheck/record_d1c72a1.yaml`). Its least gain agrees with ngspice within 0.24 dB at every corner with the junctions in the equation core, and misses by 1.49 to 2.19 dB with them taken out. Its worst S11 misses by 1.03 and 1.11 dB at tt and ff_cold, and the committed record's lies 0.82 dB off at ff_cold. The tables hold no transcapacitance (PSP's cdg is about 22 fF at M1's bias against 0.3 fF of intrinsic cgd), which is the likeliest part of that gap, so it stays open in `signoff/pending`.

### Wiring estimates

`design/uwb_lna/estimates.yaml` holds the capacitance on RFIN (cpad_f), on M1's gate net (cgnet_f) and on the output (cout_f) that the sizing adds to one half, each as parts that name the run they came from, without the spirals' own capacitance. `make size` reads it and never the output of a later step. After a layout change, refresh it outside `make` and size again:

    make layout extract
    python -m yucsize.estimates --refresh

The committed file gives 103.6 fF on RFIN (a 60 fF pad estimate and 43.6 fF of lna_input's RFIN), 68.8 fF on the gate net (37.4 fF of lna_core's GP and 31.4 fF of lna_input's G) and 41.9 fF on the output (lna_core's OUTP), all from klayout-pex 2.5D on the layouts of commit 94e9cb2. The routes that only uwb_lna will draw are not counted yet.

## Noise equations

The noise half of the equation core is in `yucsize/equations/`. It follows Equations 1, 2 and 5 to 7 of the reference paper on the fully optimized UWB receiver front end (Sections 2.1 and 4.1).

| Module | Contents |
|---|---|
| `noise.py` | Equation 7, the independent device model minimized over the source reactance, and the sympy split F - 1 = (Fmin - 1) + gn (X - Xopt)^2 |
| `network.py` | a small nodal solver with correlated noise current sources |
| `device.py` | the device noise model of a table point, with the kit's correlation |
| `half.py` | the noise factor of one LNA half, and the predicted NF as its maximum over 3.1 to 5 GHz |
| `cascade.py` | Equations 1 and 2, and the behavioural mixer of the cascade check |

The paper prints Equation 7 as F = 1 + P / (gm Rs alpha). The small-signal circuit gives F = 1 + gamma P / (alpha gm Rs), so the printed form is low by the factor gamma on F - 1, and the code uses the second. p = Cgs / Ct and delta use the intrinsic Cgs (the model's cgs), while Ct = cgs + cgsol + Cex counts the overlap with Cex.

The phase of the correlation c is fixed by the current directions. The drain noise current flows from drain to source beside gm vgs, the gate noise current flows from the source node into the gate node, and c = <i_g i_d*> / sqrt(<|i_g|^2> <|i_d|^2>). Equation 7 with its plus signs is what the minimized device model gives for c = +j0.4. The kit's PSP model reports only the magnitude (cigid), and its phase in this convention is the opposite, so `device.kit_correlation` sets c = -j cigid. The predicted NF uses the kit's own gamma, delta and c.

The half-circuit model holds the 50 ohm source, Lp and Cp with their loss, the pad capacitance, Cc, Lg with its resistance, the gate-net capacitance, Rg and its noise, Cex, M1 (gm, gds, Cgs, Cgd, Cgb and its correlated drain and gate noise), Ls with its resistance, the cascode M2 and the load LL || RL with Cmix. Resistors are noisy at the corner's temperature, and the source term is taken at 290 K. Each device carries its junction capacitances, M2 at its own source-bulk voltage, and each spiral is its whole pi model with its series and substrate resistance noisy. Each loss, Rg, Cgd, Cgb, the junctions, the pad, gate-net and output capacitance, the shunt resonator, Cc, the cascode's noise and c can be taken out, so that the reduction to Equation 7 runs the same code.

| Check | Test | Result in this release |
|---|---|---|
| Equation 7 against the minimized device model at c = +j0.4, 1 % on F - 1 | `tests/test_equation7.py` | eight fixed points agree to rounding; the worked point (gm 31.4 mS, alpha 0.8, gamma 1.2, delta 2.4, Cgs 260 fF, 4 GHz) gives 0.293 at Cex = 0 and 0.526 at Cex = 240 fF, and 0.414 and 0.549 at resonance |
| the device model at any X against Equation 7 + gn (X - Xopt)^2 | `tests/test_equation7.py` | agrees where the mismatch term is 43 to 84 % of F - 1 |
| the kit's correlation, by a lone-device probe of M1 at 2.55 mA and 4 GHz | `tests/test_device_noise.py` | ngspice gives 4.24e-22, 4.82e-22 and 3.84e-22 A^2/Hz with the gate shorted, on 2.74 nH and on 58.5 fF; the model with c = -j cigid gives 4.16e-22, 4.56e-22 and 3.82e-22, and with the flipped phase the inductive and capacitive cases are 21 % and 19 % off |
| the half-circuit code reduces to Equation 7 at tt, ss_hot and ff_cold | `tests/test_half_noise.py` | F - 1 of 0.0506, 0.0502 and 0.0537 from both |
| the predicted NF against ngspice `.noise` of the same half circuit at tt | `tests/test_half_noise.py` | F - 1 of 0.772 against 0.761 at 4 GHz, and a band maximum of 3.27 dB against 3.17 dB; at 3.1 GHz M1's drain noise is the largest share (32 %) and Lg the next (28 %) |
| the cascade against hand calculations, and G doubled and halved, with the mixer's term of Equation 2 at 30 times the LNA's | `tests/test_cascade.py` | G doubled moves the cascade NF by -1.87 dB and IIP3 by -2.94 dB, G halved by +2.30 dB and +2.87 dB |
| the NF measurement on a 6 dB pad at 85 C and -40 C | `tests/test_measure.py` | within 0.0001 dB of the analytic NF |

The NF measurement, `yucsize.measure`, takes the input-referred noise that ngspice writes after a noise analysis with `set sqrnoise`, in V^2/Hz against the source EMF, and gives F = 1 + inoise / (4 k 290 Rs). The bench's source resistors must be noiseless (`noisy=0`). Never give a resistor an instance `temp`, because ngspice adds TNOM to it. Without `sqrnoise` ngspice writes V/sqrt(Hz), and the figure is wrong by far more than any limit.

    python -m yucsize.measure nf NOISE_FILE --rs 100 --band 3.1e9 5e9

prints `nf_max_db` and `nf_max_at_hz`, and exits non-zero on a missing, garbled or short file or a band that the file does not cover.

## Match, gain and start-up

The match and gain half of the equation core is `yucsize/equations/match.py`. It extends Equation 3 of the reference paper (Section 4.1.1) with the shunt resonator (Lp, Cp and the pad on RFIN), the series Cc, Rg and the gate net, Cgd, M1's gds and the cascode that loads M1's drain, and Equation 4 (Section 4.1.2) with the parallel load LL || RL and Cmix. Cgd sees M1's drain swing, which the cascode holds near -1 times the gate-source voltage, so it acts nearly doubled at the gate and splits the match into a series and a parallel resonance. The closed forms use only arithmetic, so the same functions give sympy expressions and numbers.

| Function | Gives |
|---|---|
| `Match(elements, m1, m2)` | Zin, S11 against the 50 ohm half source, and the gain referred to half the source EMF, over any frequency grid |
| `at_corner(elements, corner)` | the elements at a corner: MIM capacitance by the kit's `cap_carea`, Rg and RL by its `rsh_rppd`, and each spiral's resistance by topmetal_rsh_factor (1 + 3800 ppm/K (T - 27 C)) |
| `pair(...)` | Sdd11 and Scc11 of both halves with their Rg ends on VB, which carries Cbyp and Mb |
| `omega_t_ls_error` | omega_T Ls / Rs - 1 with omega_T = gm / Ct |

Each spiral enters as its inductor2 pi model at its geometry, folded to a series branch and a shunt at each end, with the DC part of its resistance scaled by the corner factor (1.34 at ss_hot and 0.67 at ff_cold) and the skin part by its square root. A record of an older kind, with no `network.spirals`, takes each spiral as L with the resistance of spiral_q.

`yucsize/equations/startup.py` integrates the start-up from EN: the current into VB through optional lags for the DAC gate line and the PMOS mirror, VB with Cbyp, Mb from the table as a diode, and each gate charged through Rg. The start-up time is when the gain at f_tone, from `Match` at each gate voltage, last enters the 1 dB band about its settled value. `yucsize.measure` reads the same figure from a transient. It takes the output amplitude cycle by cycle, takes the settled amplitude from a second run that starts from the operating point, refuses a run shorter than 240 ns after EN, and gives no figure for a run that ends outside the 1 dB band.

### Checks of the closed forms

| Check | Test | Result in this release |
|---|---|---|
| Equations 3 and 4 re-derived from the small-signal circuit by sympy | `tests/test_match_sympy.py` | the nodal solution equals the core's forms with Cc, Cgd, gds, the cascode and a shunt between Cc and Lg; with Cc infinite and Cgd zero Equation 3 comes back as printed, and with the paper's series load Equation 4; three wrong forms are told apart |
| closed forms with spiral models and junctions against the nodal network | `tests/test_match_spirals.py` | Zin and gain agree to 1.5e-15 at tt and ss_hot with six sets of parts taken out |
| closed forms against the nodal noise network | `tests/test_match.py` | gain and Sdd11 agree to 1e-9 |
| S11 and gain against ngspice, test half circuit at tt | `tests/test_match_ngspice.py` | S11 at 4 GHz 0.250 at +171.9 deg against 0.242 at +178.5 deg, worst S11 -6.86 against -7.20 dB, complex S11 within 0.1 over the band; gain at 4 GHz 4.32 at +138.7 deg against 4.40 at +138.2 deg, least gain 9.65 against 9.65 dB; Ls up 30 % and Lg down 20 % move both in ngspice's sense; a doubled gain and S11 from conj(Zin) are caught |
| start-up time against ngspice, test half circuit at ss_hot with Cbyp 5 pF | `tests/test_startup.py` | 55.79 ns predicted against 54.86 ns measured, within 25 %; half and double the prediction are caught |
| start-up through the replica loop against a transient of the replica, VB and both gates at ss_hot | `tests/test_startup.py` | VB at 50 % and 90 % of its settled value at 19.28 and 46.46 ns predicted against 18.76 and 45.55 ns, each gate at 28.31 and 58.49 ns against 27.61 and 57.48 ns, within 10 %; 0.8 and 1.25 times the prediction are caught |
| start-up measurement on exponential envelopes | `tests/test_startup_measure.py` | a 120 ns time constant reads 266.25 ns, a miss against the specification's 200 ns, and is refused over a 250 ns run |
| S11 at three corners (DR8) | `tests/test_match.py` | -13.92, -13.58 and -13.20 dB for the test record, worst at ff_cold whether listed first or last |
| Cbyp scaled by 10 (DR11) | `tests/test_match.py` | Sdd11 moves by about 1e-14 dB, while Scc11 moves |

The test half circuit of the ngspice checks (`tests/cases/noise/half.yaml`) is not a matched design (Re(Zin) is about 29 ohm at 4 GHz), because it exists to hold the model against the simulator, not to meet the specification.

### Checking a record

    python -m yucsize check design/uwb_lna/sizing.yaml

checks a sizing record against the invariants below, prints each with its figure, and exits with 0 when all hold, 1 when any is broken (naming each one) and 2 when the record or a table cannot be read. `make check-record` runs it on the committed record, and `make test` runs that first.

| Invariant | Tolerance |
|---|---|
| both halves and the 0.3 mA bias allotment at every corner | at most 5.4 mA |
| omega_T Ls = Rs at tt | 5 % |
| Re(Zin) across 3.1 to 5 GHz at every corner | within the 0.519 to 1.925 Rs that S11 of -10 dB allows |
| the predicted NF's code reduced to Equation 7 at every corner (losses, Rg, Cgd and the cascode's noise off, c = +j0.4, Ls at that corner's omega_T) | 1 % on F - 1 |

`tests/test_invariants.py` holds omega_T Ls at 1.051 and 0.949 Rs as refused and at 1.049 and 0.951 Rs as accepted, a record with Ls up 8 % and Cp tripled as refused for both reasons with both figures (and for the supply target, since that test record's diode replica draws 6.06 mA at ff_cold), the committed record as accepted, and a missing, empty, garbled or incomplete record as unreadable with its file named.

## Spiral model

Every spiral is the kit's inductor2 PCell, and `yucsize/inductor.py` gives its lumped pi model from the PCell's geometry: the width w, the space s, the inner distance d and the turn count nr_r. The kit has no ngspice model for inductor2, so the model is the project's own.

| Element | From |
|---|---|
| DC resistance | the drawn path of the PCell: the TopMetal2 turns, and for two turns or more the TopMetal1 leads and crossing bridges and the 2 nr_r TopVia2 arrays, at the sheet and via resistances of the kit's typical ITF stack (11 and 18 mohm/sq, 1.1 ohm per cut) |
| skin resistance | a parallel R-L section per metal, fitted at 3.1 and 5 GHz to a strip whose current flows within one skin depth of both broad faces |
| L | the modified Wheeler expression for an octagonal spiral, plus the partial inductances of the lead pair, held at that value at 4 GHz |
| Cs | the TopMetal1 to TopMetal2 overlap of the crossings and the leads, from LA to LB |
| Cox | the winding and the leads to the substrate, area and fringe (Sakurai and Tamaru) over the ITF oxide stack, half on each terminal, onto one substrate node |
| Rsub, Csub | the spreading resistance and capacitance of a disc of the winding's outer area on the 50 ohm cm substrate (process specification, Section 2.13), from the substrate node to SUB |

The DC part of the series resistance scales with topmetal_rsh_factor x (1 + 3800 ppm/K (T - 27 C)), the TopMetal2 temperature coefficient of the kit's process specification (Section 2.13), and the skin part with its square root. At ss_hot the DC resistance is 1.342 times its tt value and at ff_cold 0.671 times.

`models/inductor2.spice` is written by `python -m yucsize.inductor` from the same formulas, through a namespace that turns each quantity into an ngspice `.param` line, so the file and the Python model cannot drift apart. `make views` writes it to `build/views/inductor2.spice`, `make commit-views` copies it to `models/`, and sign-off's `rebuilt` check compares the two. The subcircuit `inductor2` has the ports LA, LB and SUB and the parameters w, s, d (in metres) and nr_r, as the kit's inductor2 symbol passes them, and reads the global parameter topmetal_rsh_factor and the temperature of the run. A schematic's instance passes those four and gets the whole pi model. The extracted netlist adds `oxide=0`, which leaves the series branch and Cs alone, because the extraction carries each spiral's own capacitance from its metal. Sign-off compares a spiral by its device name and w, s, d and nr_r, and it counts `inductor` (the name that the kit's LVS deck and klayout-pex give the device) and `inductor2` as different devices in an extracted netlist, so the extraction keeps the schematic's name.

### Solving a geometry

`inductor.solve(L, outer_max, corner)` returns the geometry of greatest Q at 4 GHz at the corner whose model inductance is L. It tries 1 to 8 turns, widths of 4 to 30 um and spaces of 2.1, 3 and 4 um, and finds d by bisection, put on the PCell's 10 nm grid. A geometry is refused outside the PCell's legal range: w from 2 um (the PCell's minimum) to 30 um (the widest metal without slits, layout rules Slt.c, because the leads leave the IND marker), s from 2.1 um, 1 to 8 turns, and d not below the PCell's own minimum for w, s and nr_r, which the PCell would otherwise raise without a word. Q is Im(Z) / Re(Z) into one end with the other end on SUB.

`make size` solves Lp, Lg, Ls and LL of the record at ss_hot within the outer size that the record states, 300 um, so that the block's eight spirals fit about 1.2 mm2 with their keep-out. The record keeps each geometry under `network.spirals`. The committed record gives:

| Spiral | L (nH) | w, s, d (um), turns | Outer (um) | Octagon area (um2) | Q at tt, 3.1 / 4 / 5 GHz | Q at ss_hot, 3.1 / 4 / 5 GHz |
|---|---|---|---|---|---|---|
| Lp | 2.34 | 12, 2.1, 247.67, 2 | 299.9 | 74,500 | 13.2 / 14.5 / 15.3 | 10.5 / 11.8 / 12.6 |
| Lg | 2.31 | 12, 2.1, 244.83, 2 | 297.1 | 73,100 | 13.2 / 14.5 / 15.4 | 10.5 / 11.8 / 12.6 |
| Ls | 0.834 | 10, 2.1, 96.63, 2 | 140.8 | 16,400 | 8.79 / 10.6 / 12.5 | 6.86 / 8.29 / 9.83 |
| LL | 5.69 | 10, 2.1, 171.65, 4 | 264.3 | 57,900 | 12.1 / 11.3 / 9.18 | 10.0 / 9.52 / 7.97 |

The record's sizing of the network still takes every spiral at a Q of 15 at 4 GHz at tt. No spiral reaches that inside 300 um, so each stands in `signoff/pending` with its best figure. Ls is small, because one turn of 0.834 nH needs more than 300 um, and LL is held down by its own capacitance (about 200 fF of Cox), which brings its self-resonance down to 7.8 GHz in the model. The octagon area is that of the outer octagon. The kit's keep-out, the IND marker, reaches 30 um beyond it on every side.

### Checks of the model

| Check | Test | Result in this release |
|---|---|---|
| L against the current-sheet expression for octagonal spirals (Mohan, Hershenson, Boyd and Lee, Simple Accurate Expressions for Planar Spiral Inductances) with the lead pair as a two-bar line, within 10 % | `tests/test_inductor.py` | -1.4, -1.3, +0.2 and +0.2 % for Lp, Lg, Ls and LL, +0.2 % (w 8, d 100, 2 turns) and +0.4 % (w 10, d 200, 4 turns); one thin turn (w 6, d 180) is 11.5 % low and stays as a listed miss, while the single-loop expression agrees with it within 3.8 % |
| the PCell's lEstim and rEstim at its default geometry (w 2, s 2.1, d 15.48, one turn), within 10 % and 25 % | `tests/test_inductor.py` | R 648 against 577.7 mohm; L 50.7 pH against 33.3 pH, a listed miss, because the model counts the lead pair (15.5 pH) that the PCell draws between its pins, and lEstim agrees with the winding alone (35.1 pH) |
| DC resistance against the GDS of the kit's PCell read back (each metal's area over w squared times its sheet resistance, and the TopVia2 arrays), within 5 % | `tests/test_inductor.py` | 0.5744 against 0.5746 ohm (w 8, d 100, one turn), 1.6338 against 1.6341 ohm (two turns), 2.0171 against 2.0176 ohm (Lp); TopMetal2 alone gives 1.0586 ohm for the two-turn spiral, 35 % low, and is refused |
| the model in ngspice at ss_hot and ff_cold against tt (DR12) | `tests/test_inductor.py` | DC resistance 1.3424 and 0.6709 times tt; at 4 GHz 1.284 and 0.718 times (two turns, w 8, d 100), between each factor and its square root, and the Python model gives the same |
| the model file against the Python model, in ngspice at ss_hot | `tests/test_inductor.py` | Z into LA agrees within 1e-3 at 3.1 to 4.05 GHz for one turn and for three turns |
| the solver | `tests/test_inductor.py` | 0.834 and 2.34 nH solved and re-evaluated within 2 %; the better of two candidates wins in either order; the record's geometries are the solver's; a geometry just past each legal limit, a d just below the PCell's minimum, and a missing or garbled geometry are refused |

## lna_core

`lna_core` holds the input pair M1 and the cascode pair M2 of both halves. The M1 row is placed as dummy, A B B A A B B A, dummy, so both devices share one centroid. Gates join on Metal2 buses above the row, sources on Metal2 buses below it, and drains on Metal3 tracks over the devices, each strapped by Metal4 of the same width. Each drain track rises at the row's end, on Metal3 and Metal4 tied by Via3, to its cascode source bus. Each cascode's drain track fills the row's height and leaves at its centre on Metal3. A P+ substrate-tap ring tied to VSS encloses the M1 row, and a second hole of the same ring encloses the cascodes. Every dummy terminal is tied to the ring.

| Port | Layer | Net |
|---|---|---|
| GP, GN | Metal2 | M1 gates |
| SP, SN | Metal2 | M1 sources, to Ls later |
| OUTP, OUTN | Metal3 | M2 drains |
| VCAS | Metal2 | M2 gates |
| VSS | Metal1 | guard ring and substrate |

In the `signoff run signoff/uwb_lna.toml` of this release (`.ci/run` on a fresh clone of commit 0f3c3e1), `lna_core` is clean in DRC, LVS (6 devices, 8 ports) and extraction, with an area of 1947.2 um2 and 243.7 fF of wiring capacitance.

### Current density

Every wire and cut array that carries DC current is sized from one half's highest current, 2.54 mA at ff_cold in the committed record, against the limits at 105 C of the kit's process specification (Section 2.15, Maximum Current Densities).

| Layer | Limit |
|---|---|
| Metal1 | 0.36 mA up to 0.36 um wide, 1 mA/um wider |
| Metal2 to Metal5 | 0.6 mA up to 0.3 um wide, 2 mA/um wider |
| Contact | 0.3 mA each |
| Via1 to Via4 | 0.4 mA each |

The generator draws each bus, riser and exit for at most 80 % of its limit, which gives 1.8 um of Metal2 for the source buses and port exits and 1.8 um of Metal3 for the risers and output exits. The M1 drain tracks share the row's 2.5 um, so each is 1 um of Metal3 under 1 um of Metal4. Both metals have the same sheet resistance (Section 2.13), so each carries half of the current plus at most one strip's share, 1.51 mA against 2 mA. This strap sets the layout's ceiling: above 3.83 mA per half the generator refuses to write the layout. In Magic's extraction by `signoff run`, the strap raises the coupling between the two cascode sources (cp to cn) from 17.8 fF in the `lna_core` of commit 4473e82 to 32.1 fF, and the gate nets' wiring capacitance by under 1 fF (GP from 40.4 to 41.3 fF, GN from 39.4 to 40.2 fF).

`make layout` keeps the list of DC branches (name, layer, width or cut count, current), prints it worst first with each branch's share of its limit, and writes no GDS when a branch is over its limit or the record gives no current for a corner. In this release the least margin is at the source buses, the risers and the exits, each at 80 % of its limit.

### Guard ring check

The kit's DRC and LVS pass an open ring, so the project checks the ring itself:

    make check-guard-ring

This runs `python -m yucsize.guard_ring build/gds/lna_core.gds`. The script finds the nmos gate fingers in the flattened GDS, groups them, and for each group looks for a closed ring of Activ under pSD that encloses it. For an open ring it measures the gap as the smallest closing that shuts the ring, on half the kit's 5 nm grid. It then follows Cont and the metals to check that the ring carries the VSS label. It prints what it checked and the largest gap, and exits with 0 on a pass, 1 on a failure and 2 on a missing or unreadable GDS. A missing ring prints `no guard ring`.

## lna_input

`lna_input` holds one half's input network: Lp and Cp from RFIN to VSS, Cc from RFIN to the inner node X, and Lg from X to G, with the element values of the committed record and the spirals' solved geometry. Lp sits at the top with its leads down, and Lg below it turned over, with its leads up. Between the two IND markers a band about 78 um high holds the wiring: the RFIN, VSS and X bars on TopMetal1, each as wide as its spiral's leads, and Cp and Cc hung off the RFIN bar. Each cmim is square, its side found by `yucsize.mim` from the kit's cmim model (area and edge terms), so the schematic and the layout draw the same size. A P+ tap strip under the VSS bar, stacked up to TopMetal1, ties the substrate to VSS, so the kit's LVS deck finds each inductor's third terminal, the substrate under its marker, on VSS. Nothing but a spiral's own shapes lies inside its IND marker.

| Port | Layer | Net |
|---|---|---|
| RFIN | TopMetal1 | the RF input, Lp, Cp and Cc |
| G | TopMetal1 | Lg's far end, to M1's gate |
| VSS | TopMetal1 | Lp, Cp, the substrate tap and each spiral's substrate terminal |

The schematic uses the kit's `inductor.sym` with `device=inductor2`, with an instance format that leaves out `m=`, and the kit's `cap_cmim.sym`. In the `signoff run signoff/uwb_lna.toml` of this release, `lna_input` is clean in DRC and LVS (4 devices, 3 ports, extracted by the kit's KLayout deck for its inductor2), with an area of 248,332 um2, and sign-off accepts the project's extraction with 555.4 fF of capacitance (`.ci/run` on a fresh clone of commit 0f3c3e1). Magic, which takes the spirals as wires, found 123 fF in the lna_input of commit 94e9cb2, and sign-off holds the extraction to at least half of Magic's figure.

### Extraction

Sign-off simulates a cell that holds spirals only from the netlist that its `extracted` key names, so `make extract` writes `build/extracted/lna_input.spice` from the layout:

    python -m yucsize.extract --gds build/gds/lna_input.gds --cell lna_input --ports "RFIN G VSS" --out build/extracted/lna_input.spice

The kit's LVS deck takes all metal under the IND marker as part of the inductor, so a plain klayout-pex run leaves each spiral's own capacitance out, and sign-off would refuse it as holding under half of Magic's capacitance. The step therefore extracts a flat copy of the cell (`build/extract/lna_input/lna_input_cut.gds`) without any IND layer, in which each spiral's body is cut from its leads where they enter the marker, and the body and each lead carry labels of their own. klayout-pex 2.5D (mode CC, MIM capacitors as black boxes) runs on one thread in `build/extract/lna_input/`.

Each spiral's capacitance is then counted once, in the extraction:

| Capacitance of a spiral's body | Written as |
|---|---|
| to the substrate | half from each end of the spiral to its own substrate node, which reaches VSS through Rsub and Csub of the pi model at tt and 27 C |
| to another net | half from each end to that net |
| to another spiral's body | a quarter between each pair of their ends |
| a share whose two ends are one net | left out |

The spiral itself is `inductor2` with `oxide=0`. The body is not cut at its midpoint, because adjacent turns of a symmetric spiral belong to opposite halves, and a midpoint cut turns the whole turn-to-turn coupling into a capacitor across the terminals. A first version did so and put about 96 fF across each of Lp and Lg. The geometry is read from the PCell's label inside the marker (width, space, diameter, turns) and checked against the pins' width, and each end is the net that the lead beyond the pin belongs to. klayout-pex's netlist names the substrate after the net that holds it, which is VSS where the taps are plain P+ diffusion, so the substrate is told apart by klayout-pex's capacitance table, which keeps it as VSUBS.

The step prints each spiral's geometry, the klayout-pex command and the capacitance of each body. It writes no netlist and exits with 2, naming the file, for a missing or unreadable GDS, a cell without spirals, a spiral without its label or not turned by a multiple of 90 degrees, a klayout-pex failure, a missing, garbled or cut-short netlist or table, and a net that it cannot place.

| Check | Test | Result in this release |
|---|---|---|
| a lone spiral (w 8, s 2.1, d 100 um, 2 turns) extracted by the project's flow against the pi model alone, terminal capacitance within 15 % (DR16) | `tests/test_extract.py` | 69.08 against 68.70 fF at 10 MHz |
| the same spiral's Q with one end grounded, within 10 % at 3.1, 4 and 5 GHz (DR16) | `tests/test_extract.py` | 7.506, 9.027 and 10.668 against 7.511, 9.037 and 10.688 |
| lna_input's spirals to the substrate against the model's Cox, within a factor of 1.5 | `tests/test_extract.py` | Lp 166.8 against 173.9 fF, Lg 165.3 against 172.3 fF |
| the impedance into RFIN with G on 500 fF, from the extraction and from the schematic with the model, within a factor of 2 in \|Z\| and with the same sign of phase | `tests/test_extract.py` | 161.8 ohm at -63.2 deg against 220.4 ohm at -53.2 deg at 3.1 GHz, 29.2 ohm at -79.1 deg against 34.6 ohm at -79.2 deg at 4 GHz, 9.28 ohm at +58.7 deg against 5.87 ohm at +40.6 deg at 5 GHz |
| the same spiral turned by 90 degrees and mirrored | `tests/test_extract.py` | the same capacitance to the substrate |

At 5 GHz the schematic lies near the series resonance of Cc, Lg and the gate, so the routing's 39 fF from RFIN and 30 fF from G to VSS move |Z| by a factor of 1.6 there.

## uwb_lna

`uwb_lna` is the whole block, drawn as the xschem schematic `design/uwb_lna/uwb_lna.sch` from the committed record by `make views`. Each half is one `lna_input` instance, Rg (rppd from VB to the gate), Cex (cmim from gate to source), Ls (inductor2 from the source to VSS) and the load LL and RL (inductor2 and rppd from the output to VDD). One `lna_core` instance holds both halves' M1 and M2, with VCAS on the cascode gates. Mb, Mbc, Rlvl and Mbk form the replica loop on VB as the record sizes it, and Cbyp holds VB. The project's cells enter as box symbols (`design/uwb_lna/lna_core.sym` and `lna_input.sym`) that xschem netlists as instances without descending, so sign-off supplies each cell's own netlist, the schematic or the extraction. `yucsize.rppd` finds each resistor's length from the kit's rppd model at res_typ, whose body is 12 nm wider than drawn (6 nm in the subcircuit and 6 nm of the model card's xw). Rg and Rlvl are 1 um wide and RL 2 um.

| Port | Net |
|---|---|
| VDD, VSS | supply and ground, VSS also the substrate |
| RFINP, RFINN | the inputs, at 0 V through Lp |
| OUTP, OUTN | the outputs, at VDD through LL |
| EN | enable, which VCAS follows |
| IREF | the 10 uA reference, held at 0 V by the stand-in |
| D0 to D4 | the DAC code, which nothing reads until bias_dac5 exists |

bias_dac5 is not built, so four ideal elements stand in for it, and the block is not signed off while they are there (`yucsize:cell:bias_dac5`).

| Stand-in | Takes the place of |
|---|---|
| VIREF, 0 V from IREF to VSS | the reference diode, and senses IREF |
| BSOURCE, 12.94 IREF from VDD into y while EN is high | the PMOS mirror's output, the record's 129.4 uA |
| BSINK, 5 IREF out of VB while EN is high, and 1 kohm from VB to VSS while EN is low | the sink of the loop, 50 uA, and the pull-down of VB |
| EVCAS, VCAS equal to EN | the switch that ties VCAS to VDD |

### Benches

`make views` writes the six decks from `yucsize/templates/*.sp.j2`, and sign-off runs each at tt, ss_hot and ff_cold on the schematic and then its measurement, `python -m yucsize.bench NAME`, in the run's folder. The decks read the band, the source, the load, the reference and the tone from the corner parameters that sign-off sets (f_low, f_high, rs_diff, cmix, iref, f_tone), and the spiral model reads topmetal_rsh_factor. The AC benches sweep 39 points from f_low to f_high, and every bench drives the mid-scale code 16.

| Bench | Set-up | Figures |
|---|---|---|
| op | inputs to VSS through rs_diff/2, cmix on each output; EN high, then low | idd_ma (at 1.2 V for the idd row), ipd_ua |
| sp | four single-ended ports of rs_diff/2, each driven in turn, the outputs AC coupled by 1 nF, cmix on each output inside the reference plane; the port voltages and currents into the block give the 4-port S matrix from power waves, and scikit-rf converts it to mixed mode; each port is driven again over 0.1 to 20 GHz at 50 points a decade | s11_max_db (greatest Sdd11), s12_max_db, s21_min_db over the band; mu_dd_min and mu_cc_min over the wide sweep |
| ac | a floating 1 V differential EMF behind rs_diff/2 in each input, cmix on each output | gain_min_db, the least of \|v(OUTP) - v(OUTN)\| over half the EMF, gain_max_db, imbalance_db |
| noise | the ac bench's source with noiseless resistors, `sqrnoise`, noise at v(OUTP, OUTN) referred to the EMF | nf_max_db, with 4 k 290 rs_diff added as the source's own noise |
| iip3 | two tones 50 MHz either side of f_tone, each half of the differential source a grounded source behind rs_diff/2, cmix on each output; a transient from the operating point at each of two levels 5 dB apart | iip3_dbm, the slopes of both tones and both IM3 products, and the IM3 levels in dBc |
| startup | one tone at f_tone from the same grounded halves; a settled run from the operating point with EN high, then a run that starts with EN low and raises EN at 5 ns | t_ready_ns, the settled amplitude and the last cycle's level against it |

Every bench also checks its operating point. A reference copy of the block, terminated as in the op bench, runs beside the one under test, and the measurement fails the run when VB lies more than 5 % from the copy's VB, or when RFINP, RFINN, OUTP, OUTN, EN or D0 to D4 carries more than 1 uA of DC current through its 0 V sense source. `tests/test_bench.py` runs each deck on known networks through the same measurement: S11 and S12 of a series RLC and of a through, a differential and common-mode load with its port order swapped, a divider into cmix and a 6 dB pad at 85 C and -40 C, each against its hand value (the pad within 0.05 dB of its analytic NF).

#### Two-tone intercept

The tones lie at f_tone - 50 MHz and f_tone + 50 MHz, at -35 and -30 dBm of available power per tone (P = A^2 / (8 rs_diff) with A the tone's EMF amplitude). Each level's transient starts from the operating point with EN high and is kept from 40 ns to 60 ns. That 20 ns window holds whole cycles of both tones and of both IM3 products, because all four are multiples of 50 MHz. `yucsize.twotone` resamples the window at exactly 2048 uniform points with a cubic spline through ngspice's own time points, takes a rectangular FFT and reads each frequency at its own bin. It refuses a window that does not hold whole cycles, a time step over 1/16 of the period of the upper IM3 product, and a window that the run does not cover within one step. The deck limits the step to 2.5 ps and sets reltol to 1e-5 as a `.options` line, because an option in `.control` is lost at `reset`. At -35 dBm a 5 ps step read the upper IM3 product 1.8 dB under a run at 1.25 ps and reltol 1e-6, while the chosen settings agree with that run within 0.3 dB at -35 and -30 dBm. The measurement prints no figure and fails when an IM3 product rises by other than 3 +/- 0.3 dB per dB between the levels, or a tone by other than 1 +/- 0.1. The intercept is taken at the lower level from each IM3 product and its neighbouring tone, and iip3_dbm is the lower of the two.

Those two levels were chosen from runs outside CI at tt of the same circuit without the reference copy, from -45 to -22.5 dBm per tone in steps of 2.5 dB, at 2.5 ps and reltol 1e-7. The upper IM3 product rises by 3.1 to 3.2 dB per dB up to -30 dBm, by 3.3 to -27.5 dBm and by 3.6 and 4.3 in the next two steps, so the block's higher orders set in near -27 dBm. At -40 and -45 dBm the products, 80 to 95 dB under the tones, moved by up to 9 dB between reltol 1e-5 and 1e-6, so they lie at the transient's numerical floor there.

`tests/test_twotone.py` runs the real deck around a cubic stage y = 10 x - 10 x^3 whose EMF intercept, sqrt(4 a1 / (3 a3)) = 1.1547 V, is 2.2185 dBm. It reads 2.2159 dBm. The tests also hold slopes just inside and just past each tolerance, unequal IM3 products in both orders, a window of broken cycles, a coarse step, and missing, short or garbled files.

#### Start-up

The startup deck first runs 30 ns from the operating point with EN high and the tone at -45 dBm, which gives the settled amplitude. It then sets EN low at the start by `alterparam` and `reset`, ramps EN from 5 ns to 5.1 ns, and runs to 250.05 ns, 245 ns after EN crosses VDD/2. `yucsize.measure` reads the amplitude cycle by cycle in both runs and gives t_ready_ns from EN's crossing to the last time the amplitude leaves the 1 dB band about the settled amplitude, or no figure where the last cycle lies outside it. The deck's operating point, which the DR1 check reads, is the settled run's, with EN high. A reference copy of the block with EN held high gives VB for that check.

The tone's level stands at least 36 dB under the input 1 dB compression point. One-tone runs of the startup deck's settled part outside CI, at -45 to -8 dBm, put the gain 1 dB down at about -8.1 and -8.9 dBm at tt and ss_hot, and 0.93 dB down at -8 dBm at ff_cold. The stand-ins for bias_dac5 switch with EN at once, so the bench times VB, the gates and the replica loop only, and the DAC gate line and the PMOS mirror stay open under `uwb_lna:spec:startup`. While VB charges at ss_hot, the stand-in drives y above VDD, which no PMOS output can do, so the figure holds for the stand-in alone. `tests/test_bench_transients.py` runs the startup and iip3 measurements through `python -m yucsize.bench` on synthetic run folders: a 30 ns exponential envelope reads its closed form from EN's crossing, a 120 ns one and a run 230 ns long are refused, and a missing, cut-short or garbled file of either bench is refused by name.

#### Stability

The sp deck drives each port a second time over 0.1 to 20 GHz at 50 points a decade, and `yucsize.stability` gives the least Edwards-Sinsky mu, (1 - \|S11\|^2) / (\|S22 - Delta S11*\| + \|S12 S21\|), of the differential two-port (Sdd) and of the common-mode two-port (Scc) from the same mixed-mode network. The rows `stability_dd` and `stability_cc` in `signoff/uwb_lna.toml`, the project's own beside the specification's, hold each at 1 or more at every corner. mu judges the block with the bench's terminations, so a mode that would oscillate only into other terminations is not seen by it. `tests/test_stability.py` holds mu of a matched attenuator at 1/k^2 (4 for a 6 dB pad), a negative-resistance input below 1, values 1e-3 either side of 1, and the least picked in both orders. `tests/test_bench.py` runs the sp deck on a resistive pad (1.634 at 20 GHz, equal to its hand value with the mixer loads inside the reference plane) and on a block with -200 ohm at its input (0.333 at 3.99 GHz, as by hand).

#### Figures

The figures below are from `signoff run signoff/uwb_lna.toml` in `.ci/run` on a fresh clone of commit 9686f6b. The op bench ran at 1.2 V at every corner for idd and at the corner's supply for ipd.

| Corner | Worst S11 (dB) | Least gain (dB) | Greatest NF (dB) | Supply current (mA) | IIP3 (dBm) | t_ready (ns) | Worst S12 (dB) | Current with EN low (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | -11.16 | 17.66 | 2.78 | 5.14 | 2.16 | 80.1 | -44.21 | 0.0023 |
| ss_hot | -13.63 | 16.99 | 3.60 | 5.11 | 2.04 | 93.8 | -44.25 | 0.0032 |
| ff_cold | -9.15 | 18.24 | 2.02 | 5.18 | 1.95 | 67.5 | -44.76 | 0.0008 |
| limit | at most -10 | at least 14 | at most 5 | at most 6 | at least -8 | at most 200 | at most -35 | at most 1 |

The least mu is 1.058, 1.056 and 1.061 at tt, ss_hot and ff_cold for both the differential and the common-mode two-port, each at the sweep's top edge of 20 GHz. In every iip3 run the upper IM3 product (2 f2 - f1, 4.15 GHz) sets the figure, and the IM3 products rise by 3.08 to 3.18 dB per dB.

On two cores (`taskset -c 2,3 signoff sim signoff/uwb_lna.toml BENCH --corner tt --schematic --samples 0`, while pytest ran on two other cores), one run of the iip3 bench took 31.6 s and one of the startup bench 18.6 s, so the two transient benches take about 150 s at three corners run one after another on two cores.

The gain, NF and current hold at every corner. S11 misses at ff_cold at 3.1 GHz, because the schematic holds none of the capacitance that the sizing takes from the wiring estimates (103.6 fF on RFIN, 68.8 fF on the gate net and 41.9 fF on the output), and the input match was sized with it. With those capacitors added by hand to the netlist in the run folders of a `signoff run` on the tree of commit 42ee5df, and those decks run again with ngspice and the same measurement, S11 is -13.04, -12.35 and -11.57 dB, the least gain 18.87, 18.09 and 19.58 dB and the NF 2.91, 3.78 and 2.09 dB at tt, ss_hot and ff_cold. Those lie within 0.7 dB of the half check in S11 and 0.2 dB in gain, while the NF is 0.3 dB lower, because the half check takes each MIM at Q 50 and the kit's cmim model carries 55 mohm. The miss stands in `signoff/pending` until the extracted block replaces the schematic. The largest gain difference between the halves over 40 mismatch samples at tt is 0.267 dB.

### Cascade check

    make check-cascade

holds Equations 1 and 2 against a simulated receiver cascade at tt, the uwb_lna schematic followed on its outputs by a behavioural mixer. The mixer, a bench element of this check alone, is a cubic stage v = u - a3 u^3 of u, the voltage at its gate, with a noise resistor in series with that gate. The resistor is (F2 - 1) 100 ohm, which gives an NF of about 19 dB referred to the 100 ohm differential source, and a3 puts the mixer's intercept amplitude at its gate at \|vout / vs\| times the LNA's EMF intercept over the root of 30. The mixer's term of Equation 2 is then 30 times the LNA's, so the phase between the two IM3 products moves the cascade intercept by at most 0.29 dB. `python -m yucsize.cascade_bench` runs three stages, each with a noise run, an AC run and the iip3 deck's two-tone runs read by the same measurement: the LNA alone, from which the mixer is set, the mixer alone and the cascade. It applies Equations 1 and 2 to the linear noise factors at f_tone and G = \|vout / vs\|^2 of the LNA, and fails when the cascade's NF or IIP3 lies more than 0.5 dB from them, or when either lies within 0.5 dB of the sums with G doubled or halved.

In the run of `make check-cascade` in `.ci/run` on a fresh clone of commit 9686f6b the figures were these.

| Stage | NF at f_tone (dB) | \|vout / vs\| | IIP3 (dBm) |
|---|---|---|---|
| LNA alone | 2.35 | 7.453 | 2.28 |
| mixer alone | 19.15 | 1 | 4.97 |
| cascade | 5.02 | | -12.60 |
| Equations 1 and 2 | 5.02 | | -12.62 |
| with G doubled | 3.89 | | -15.56 |
| with G halved | 6.67 | | -9.75 |

The mixer alone reads its intercept 1.5847 V against the 1.5819 V of its closed form. `tests/test_cascade_bench.py` holds the judgement just inside and just past 0.5 dB on either figure in both directions, shows that a noiseless linear mixer cannot tell a wrong G (the failing case of DR23), and refuses missing or garbled runs.

### Predicted and simulated figures

    python -m yucsize compare design/uwb_lna/sizing.yaml

reads sign-off's values table (`build/signoff/uwb_lna/spec/values.csv`) and its report, and prints each figure beside the record's prediction at each corner. It judges the linear quantity: \|S11\|, the voltage gain, F - 1, the current and the start-up time t_ready, the predicted current being both halves and the replica's source. A figure fails at a ratio past 2 either way, or at a sign error, where the shift from tt to another corner is over 10 % in the prediction and in the simulation but of opposite sign. It exits with 1 on a failure and 2 on a missing or garbled input, and `make test` runs it after sign-off.

The record holds two predictions of the same sizes, and compare picks one by the netlist you name with `--netlist`. It prints the section it reads, and it refuses any other netlist name and a record that lacks the section.

| `--netlist` | Rows and report items read | Prediction |
|---|---|---|
| `schematic` (the default) | netlist column `schematic`, items such as `s11/schematic` | `network.predicted_without_estimates` |
| `layout` | netlist column `layout`, which sign-off writes for the extracted netlist, items named by the row alone | `network.predicted` |

The schematic holds none of the wiring estimates (103.6 fF on RFIN, 68.8 fF on the gate net and 41.9 fF on the output of each half), so you compare it with the prediction of the circuit without them. The extracted block carries its own wiring and is compared with the prediction that includes the estimates. uwb_lna is not drawn yet, so `make compare` reads the schematic.

On the sign-off run in `.ci/run` on a fresh clone of commit 9686f6b (the table above), compare read `network.predicted_without_estimates` and held every figure. \|S11\| lies 1.05 to 1.14 times the prediction, with shifts from tt of -24.8 % and +26.0 % against -18.7 % and +29.6 % predicted, the least gain 1.02 to 1.03 times, F - 1 0.82 to 0.83 times, the current 0.99 to 1.00 times and t_ready 0.99 times (93.8 ns against 94.7 ns at ss_hot). The same run held to `network.predicted` reads \|S11\| at ff_cold 1.50 times the prediction, with a shift of +26 % against a predicted -6 %, which the dead band lets through, and that is why the schematic is no longer compared with it. Without the estimates the predicted start-up is 1.6 to 1.7 ns shorter. Taking cgnet_f out of the capacitance that each gate charges through Rg shortens it by about 2 ns, and taking cpad_f and cout_f out of the tone gain lengthens it by about 0.4 ns.

## Faults

Each fault is a patch in `tests/faults/` that sign-off plants in a copy of the project.

| Fault | Patch | Build | Caught by |
|---|---|---|---|
| gate-source short | `gate_source_short.patch` joins the GP and SP buses | `make layout` | lvs (the ports GP and SP are shorted) |
| guard ring deleted | `guard_ring_deleted.patch` skips the ring | `make layout` | `make check-guard-ring`, which prints `no guard ring` |
| correlation sign flipped | `correlation_sign.patch` negates the 2\|c\| p alpha chi terms of Equation 7 | none | `make check-equation7`, which prints `Equation 7 disagrees with the minimized device model` |
| correlation phase flipped | `correlation_phase.patch` sets c = +j cigid in the device noise model | none | `make check-device-noise`, which prints `device noise model disagrees with ngspice` |
| Ls halved in the record | `ls_halved.patch` halves Ls in the committed record, the element and its spiral's geometry together | `make views layout extract` | `make check-record`, which prints `broken: omega_T Ls = Rs at tt` (entry `ls_halved_invariant`), and spec:s11/schematic (entry `ls_halved_s11`, a listed miss, because the clean schematic already misses S11 at ff_cold) |
| M1 width cut | `m1_width_cut.patch` cuts M1 from 64 to 24 fingers in the committed record and leaves the replica as it is | `make views layout extract` | spec:gain/schematic (entry `m1_width_cut_gain`) and spec:nf/schematic (entry `m1_width_cut_nf`) |
| G unsquared in Friis's sums | `cascade_gain_unsquared.patch` takes G as \|vout / vs\| instead of its square | none | `make check-cascade`, which prints `from Equations 1 and 2` |

The runs that cover the first four findings of the design review (`doc/design_review.rst` keeps each with its figures) are these.

| Finding | Covered by |
|---|---|
| DR1, DC-coupled input collapses the bias | the operating-point check of every bench in `signoff run` (VB within 5 % of the reference copy's, no port over 1 uA), the startup bench with grounded source ports, and `tests/test_bench.py` just inside and just past both bounds |
| DR2, NF bench source at 317 K | `tests/test_measure.py` and `tests/test_bench.py`, a 6 dB pad at 85 C and -40 C against its analytic NF, the second through the noise bench of uwb_lna |
| DR3, M1 width cut survives a derived replica | the `m1_width_cut_gain` and `m1_width_cut_nf` entries in `signoff run`, both caught |
| DR4, Ls halved lands at the S11 edge | the `ls_halved_invariant` entry in `signoff run`, caught, and the `ls_halved_s11` entry, listed as a miss while the clean schematic misses S11 at ff_cold |

## Repository

| Path | Contents |
|---|---|
| `yucsize/` | the tool |
| `specs/` | the block's YAML specification and corner list |
| `design/uwb_lna/` | the sizing record, the wiring estimates, the xschem schematics and the symbols of the project's cells |
| `cells/` | the committed SPICE netlists written by xschem, which sign-off compares with the built ones |
| `benches/` | the committed bench decks of uwb_lna, which sign-off compares with the built ones |
| `models/` | the inductor2 pi model, written by `python -m yucsize.inductor` |
| `signoff/` | the sign-off configuration, the locked specification table and the pending list |
| `tests/` | pytest, with `cases/` for the project's own inputs and `faults/` for the fault patches |
| `doc/` | the design review table |

GDS, run folders and extraction output are built under `build/` and never committed.
