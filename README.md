# yucsize

yucsize sizes duty-cycled UWB receive front ends on IHP SG13G2 1.2 V CMOS. It reads the block's YAML specification and corner list, sweeps its own gm/ID tables in ngspice, writes a sizing record, and from that record draws every view that sign-off needs: an xschem schematic and its SPICE netlist, and a layout drawn with klayout.db around the kit's PCells. The block it is proven on is `uwb_lna`, a differential cascode LNA with inductive source degeneration and a 5-bit bias DAC.

This release builds the first cell, `lna_core`, through layout and sign-off. Everything else of the specification is listed in `signoff/pending`.

## Setting up

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), a Python 3.12 interpreter, xschem, ngspice, KLayout, Magic, netgen and `signoff`. Two commands do all the work:

    make
    make test

`make` installs uv with pip, creates the virtual environment `.venv` from the machine's Python 3.12 (uv cannot download one here), installs the project with its imports, sweeps the device, writes a fresh sizing record under `build/views/` and builds every view there from the committed record. `make test` runs pytest and then `signoff run signoff/uwb_lna.toml`.

xschem exits without a netlist when your HOME has no `.xschem` folder, so the views step creates one there if it is missing. CI creates it too, because it runs with an empty HOME.

### Sign-off

`signoff` is a tool the project needs and does not contain. It runs the kit's KLayout DRC deck, Magic and netgen for LVS, the extraction and the benches, and it plants the project's faults in copies of the tree. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, so the block is not signed off yet. Every row of that list is printed by CI with its reason.

### Python packages

The project imports PyYAML, numpy, scipy, jinja2, spicelib and klayout, all from PyPI. The plan also names sympy, Optuna, scikit-rf and klayout-pex. They are not installed yet, because no part of this release imports them, and they come with the parts that do.

## The flow

| Step | Command | Writes |
|---|---|---|
| sweep | `make sweep` | `build/gmid/sg13_lv_nmos_tt.json`, the gm/ID table of sg13_lv_nmos at tt |
| size | `make size` | `build/views/sizing.yaml`, the sizing record just computed |
| views | `make views` | `build/views/lna_core.sch` and its netlist `build/views/lna_core.spice`, from the committed record |
| layout | `make layout` | `build/gds/lna_core.gds`, from the committed record |
| extract | `make extract` | nothing yet, since no cell holds inductors |
| commit-views | `make commit-views` | the committed record `design/uwb_lna/sizing.yaml`, schematic `design/uwb_lna/lna_core.sch` and netlist `cells/lna_core.spice` |

The sweep runs one reference device (4 fingers of 2.5 um, L = 0.13 um, VDS = 0.45 V) in batch ngspice through spicelib, on one thread in its own run folder, with VGS stepped from 0 to 1.2 V in 241 points. gm is the PSP model's operating-point value. A missing, cut-short or garbled ngspice output stops the sweep with the file named, and a target outside the table is refused rather than extrapolated.

The sizing record, the schematic and its netlist are generated and committed. `make size` writes the record under `build/views/` only, and `make views` and `make layout` read the committed record in `design/uwb_lna/`, never the tables, so a record patched by a sizing fault survives `make views layout extract` whatever the file times. Edit `yucsize/size.py` or the templates, never a committed view, then run `make commit-views` before you commit. Sign-off's `rebuilt` check compares each committed view with the one just built, and fails where you changed a generator without refreshing the committed copy. The sign-off configuration names the built netlist as the schematic of `lna_core`, so LVS always judges the layout against what the record gives.

## The first sizing

M1 is sized at a gm/ID of 12 S/A for 2.55 mA per half. At this point the sweep gives 12.6 uA/um, so M1 is 88 fingers of 2.5 um (220 um). At 15 S/A the same current needs about 440 um, whose gate capacitance would use up most of the Ct that the input match needs. At 10 S/A gm falls by a sixth. The finger count is a multiple of 8, so each of the four common-centroid units has an even number of fingers. `make size` records a gm/ID of 12.3 S/A, gm of 31.4 mS and VGS of 0.551 V at tt. Every figure of the record is rounded to three significant figures, so that a rebuild on another machine writes the same text.

| Device | W (um) | L (um) | Fingers | Notes |
|---|---|---|---|---|
| M1 (each half) | 220 | 0.13 | 88 | four units of 22 fingers, ABBAABBA |
| M2 (each half) | 220 | 0.13 | 88 | one PCell each, side by side |
| dummy | 5 | 0.13 | 2 | one at each end of the M1 row |

`make size` also simulates one half at each corner: M1 and M2 as recorded, M1's gate fed by a diode-connected slice of four of its fingers that carries 2.55 mA / 22, and VCAS and the drain at the corner's VDD. The bias DAC is not drawn yet, so this replica stands in for it. The layout sizes its DC wires from the highest of these currents.

| Corner | VDD (V) | Current of one half (mA) |
|---|---|---|
| tt | 1.2 | 2.65 |
| ss_hot | 1.08 | 2.37 |
| ff_cold | 1.32 | 2.88 |

M1's drain sits at 0.60 V at tt against the replica's 0.54 V, so the half carries about 4 % more than 2.55 mA. The equation core replaces this first pick in a later release.

## lna_core

`lna_core` holds the input pair M1 and the cascode pair M2 of both halves. The M1 row is placed as dummy, A B B A A B B A, dummy, so both devices share one centroid. Gates join on Metal2 buses above the row, sources on Metal2 buses below it, and drains on Metal3 tracks over the devices, each strapped by Metal4 of the same width. Each drain track rises at the row's end, on Metal3 and Metal4 tied by Via3, to its cascode source bus. Each cascode's drain track fills the row's height and leaves at its centre on Metal3. A P+ substrate-tap ring tied to VSS encloses the M1 row, and a second hole of the same ring encloses the cascodes. Every dummy terminal is tied to the ring.

| Port | Layer | Net |
|---|---|---|
| GP, GN | Metal2 | M1 gates |
| SP, SN | Metal2 | M1 sources, to Ls later |
| OUTP, OUTN | Metal3 | M2 drains |
| VCAS | Metal2 | M2 gates |
| VSS | Metal1 | guard ring and substrate |

In the `signoff run signoff/uwb_lna.toml` of this release, `lna_core` is clean in DRC, LVS (6 devices, 8 ports) and extraction, with an area of 2569.4 um2 and 406 fF of wiring capacitance.

### Current density

Every wire and cut array that carries DC current is sized from one half's highest current, 2.88 mA at ff_cold, against the limits at 105 C of the kit's process specification (Section 2.15, Maximum Current Densities).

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

## Faults

Each fault is a patch in `tests/faults/` that sign-off plants in a copy of the project.

| Fault | Patch | Build | Caught by |
|---|---|---|---|
| gate-source short | `gate_source_short.patch` joins the GP and SP buses | `make layout` | lvs (the ports GP and SP are shorted) |
| guard ring deleted | `guard_ring_deleted.patch` skips the ring | `make layout` | `make check-guard-ring`, which prints `no guard ring` |

## Repository

| Path | Contents |
|---|---|
| `yucsize/` | the tool |
| `specs/` | the block's YAML specification and corner list |
| `design/uwb_lna/` | the sizing record and the xschem schematics |
| `cells/` | the committed SPICE netlists written by xschem, which sign-off compares with the built ones |
| `signoff/` | the sign-off configuration, the locked specification table and the pending list |
| `tests/` | pytest, with `cases/` for the project's own inputs and `faults/` for the fault patches |
| `doc/` | the design review table |

GDS, run folders and extraction output are built under `build/` and never committed.
