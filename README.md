# virtloop

virtloop is a Python library of laygo2 templates and grids for analog layout in the IHP SG13G2 process, together with the blocks drawn with it. Its reference block is a translinear multiply-divide cell, I4 = I1·I2/I3, built from npn13G2 HBTs with sg13_hv CMOS bias and biased by a Brokaw bandgap. The library also turns a MITE network, given as W_in and W_out, into its exponent matrix Λ = W_out·W_in⁻¹ and a transistor netlist.

Every layout is built from source. The generators place the kit's own PCells (library SG13_dev) as laygo2 templates on a 450 nm grid, draw the wiring, and write GDS with klayout.db.

## Setting up

Two commands set everything up on a fresh machine with the kit in `$PDK_ROOT` (`/opt/pdk/ihp-sg13g2`).

| Command | What it does |
|---|---|
| `make` | creates `.venv` on Python 3.12 with the pinned packages of `requirements.lock` if it is missing, then builds every layout into `build/gds` |
| `make test` | builds, then runs the tests in `tests/` |

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does what CI does: it installs the packages it needs, builds, runs the tests and every sign-off run with its duration, and prints `signoff/pending` last.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help` describes it). It runs the kit's DRC and LVS, extracts each cell, runs the benches in `benches/` on the extracted netlists at every corner and over mismatch samples, and plants the faults of each configuration. Only a run whose last line reads `SIGNOFF PASS` is signed off. Any other last line, including `SIGNOFF OPEN`, means that the cells of that configuration are not signed off.

The specification is the set of `signoff/*.limits.toml` files, equal copies of the locked limits, each included by its configuration. `signoff/pending` lists every row, cell and fault that is not built or not met yet, with its reason.

## Cells

| Cell | Contents | Configuration | Placement path |
|---|---|---|---|
| hbt_quad | 2 x 2 npn13G2 units of two devices in common centroid, a ring of dummies and a ptap1 guard ring | signoff/primitives.toml | laygo2 placement and routing, klayout.db export |
| hbt_loop | 8 x 8 npn13G2 units of four devices of 16 units in common centroid, dummies and a ptap1 guard ring | signoff/primitives.toml | laygo2 placement and routing, klayout.db export |
| hv_mirror_p | a 1:1 low-voltage cascode sg13_hv_pmos mirror, 6 fingers of 10/3 um per side interdigitated with end dummies, cascodes of 2 fingers of 10/1 um, an ntap1 guard ring | signoff/primitives.toml | laygo2 placement, klayout.db export |

The plan's other primitives are not built yet. Each has a row in `signoff/pending` until it is built, signed off and passes the geometry check.

| Primitive | Contents | Pending row |
|---|---|---|
| hv_mirror_n | a cascoded sg13_hv_nmos mirror | `virtloop:primitives:hv_mirror_n` |
| rppd_array | unit rppd resistors in a row with dummies at both ends | `virtloop:primitives:rppd_array` |
| cmim_array | unit cap_cmim in a common-centroid grid | `virtloop:primitives:cmim_array` |
| guard_ring | a stand-alone ptap1 or ntap1 ring around a given box | `virtloop:primitives:guard_ring` |

`python -m virtloop.build` prints the path that ran for each cell. Every template is placed on the laygo2 placement grid. The hbt arrays route their terminals on the laygo2 routing grid of Metal2 and Metal3. The mirror's wires are drawn as laygo2 rectangles at computed positions, because its source and drain strips sit off the routing tracks. In every cell, the side bars of a ring that do not start on the placement grid are positioned directly. klayout.db writes all GDS, with the kit's PCells stored as static cells.

### Ports

| Cell | Ports |
|---|---|
| hbt_quad | C1 B1 E1 C2 B2 E2 VSS |
| hbt_loop | C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 VSS |
| hv_mirror_p | IN OUT VCAS VDD |

In hv_mirror_p, IN is the diode side. The input current flows out of IN into its driver, OUT sources the copy, and VCAS biases both cascode gates.

### Benches

| Bench | Cell | Figures | Row |
|---|---|---|---|
| benches/mirror.sp | hv_mirror_p | ratio_error_pct, the greatest magnitude of Iout/Iin - 1 at 1, 10 and 20 uA with OUT at VDD - 1.2 V, and mc_error_pct, the signed error at 10 uA | mirror_ratio, mirror_mismatch |
| benches/hbtloop.sp | hbt_loop | is_ratio_pct, the signed I_S3·I_S4/(I_S1·I_S2) - 1 with each device a diode at 10 uA | loop_scale_spread |

The geometry check, `python -m virtloop.checks.geometry build/gds/*.gds`, reads each GDS and fails when a guard ring is open or misses a device, or when the centroids of matched devices differ by more than 5 nm. `make test` runs it on every built cell.

## Layout of the repository

| Folder | Contents |
|---|---|
| virtloop/ | the library: `tech` (layers, rules, grids), `templates`, `export`, `schematic`, `build`, `primitives/`, `checks/` |
| netlist/ | the schematic of every cell in SPICE, each unit its own instance |
| benches/ | the ngspice benches that print the figures of the specification |
| signoff/ | sign-off configurations, limits and the pending list |
| tests/ | pytest tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| doc/ | reference documents |
