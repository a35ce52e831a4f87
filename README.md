# virtloop

virtloop is a Python library of laygo2 templates and grids for analog layout in the IHP SG13G2 process, together with the blocks drawn with it. Its reference block is a translinear multiply-divide cell, I4 = I1·I2/I3, built from npn13G2 HBTs with sg13_hv CMOS bias and biased by a Brokaw bandgap. The library also turns a MITE network, given as W_in and W_out, into its exponent matrix Λ = W_out·W_in⁻¹ and a transistor netlist.

Every layout is built from source. The generators place the kit's own PCells (library SG13_dev) as laygo2 templates on a 450 nm grid, draw the wiring, and write GDS with klayout.db.

## Setting up

Two commands set everything up on a fresh machine. `PDK_ROOT` names the folder that holds the kit's folder `ihp-sg13g2`, and the code takes `/opt/pdk` when it is unset, so that the kit here is `/opt/pdk/ihp-sg13g2`. A `PDK_ROOT` that names the `ihp-sg13g2` folder itself is taken as the kit as well. The Makefile creates `.venv` with the Python 3.12 interpreter that its variable `PYTHON_BASE` names, `/root/.pyenv/versions/3.12.1/bin/python`, and `make PYTHON_BASE=python3.12` points it at another one, here the first python3.12 on PATH. `make` refuses an interpreter that is not Python 3.12, and it keeps an existing `.venv`, so remove `.venv` before a change of interpreter.

| Command | What it does |
|---|---|
| `make` | creates `.venv` with the pinned packages of `requirements.lock` if it is missing, then builds every layout into `build/gds` and the views of the multiply-divide cell into `build/views` |
| `make test` | builds, then runs the tests in `tests/` |

`make signoff` runs `signoff run` on every configuration in `signoff/`, `make pex` the second extraction described below, `make mc` and `make crossings` the cell's 300-sample and crossing runs, `make datasheet` the datasheet's generator, and `.ci/run` does what CI does: it installs the packages it needs, builds, runs the tests and every sign-off run with its duration, and prints `signoff/pending` last.

Every command of the project, such as `python -m virtloop.build`, describes each of its arguments with `--help`. A command that fails prints one line, its name, the file and line where there are any, and the cause, and exits with status 1, or with 2 on an argument that it cannot take. `--debug` shows the traceback instead.

## Building a primitive

Each primitive is a function of the package with keyword defaults, called as the kit's PCells are, and it returns a `virtloop.Cell`. The cell's `check()` runs the geometry check of `virtloop.checks.geometry` on it, returns its figures and raises `GeometryError` on a failure. `write_gds(path)` writes the cell with the kit's PCells as static cells. The following builds a 4 x 4 hbt array of two devices and a mirror of four fingers a side, checks both and writes them into `gds/`.

```python
from virtloop import hbt_array, hv_mirror_p

for cell in (hbt_array(rows=4, columns=4), hv_mirror_p(fingers=4)):
    result = cell.check()
    path = cell.write_gds(f"gds/{cell.name}.gds")
    print(path, f"centroids {max(result.greatest.values()):.1f} nm apart")
```

It prints `gds/hbt_array_4x4.gds` and `gds/hv_mirror_p_4_2.gds`, each with its centroids 0.0 nm apart. `tests/test_library.py` runs the example as it stands here.

| Function | Keywords, with their defaults | Ports |
|---|---|---|
| `hbt_array` | `rows=2`, `columns=2`, `counts=None` (two devices of half the units each), `name=None` | C, B and E of each device, numbered from 1, and VSS |
| `hv_mirror_p` | `fingers=6`, `cascode_fingers=2`, `length=3.0`, `cascode_length=1.0`, `ratio=1`, `name=None` | IN OUT VCAS VDD |
| `hv_mirror_n` | `ratio=2`, `fingers=4`, `cascode_fingers=4`, `length=10.0`, `cascode_length=1.0`, `name=None` | IN OUT VCAS VSS |
| `cmim_array` | `rows=2`, `columns=1`, `size=25.88`, `name=None` | T VSS |
| `rppd_array` | `a=4`, `b=15`, `connection="series"`, `width=2.0`, `length=20.0`, `name=None` | A1 A2 B1 B2 VSS |
| `guard_ring` | `width=10.0`, `height=10.0`, `kind="p"`, `name=None` | VSS for kind `"p"`, VDD for kind `"n"` |

Lengths and sizes are in um. `counts` lists the units of each device. The devices pair up, the two of a pair with equal counts, and each pair fills an even number of whole rows, so that rows and columns are even. A mirror's counts of fingers are those of its diode side and even, its output side has `ratio` times as many, and every finger is 10 um wide. Each row spreads the diode side's fingers evenly among the output side's and mirrors itself about its centre, so that both sides share one centroid. `ratio` is a whole number of at least 1, and lengths lie on the kit's 10 nm grid of finger lengths. A name left out is made from the sizes, with the ratio appended when it is not 1, as in `hv_mirror_n_4_4_1to2`. The ring of each primitive is the one that its devices need, ptap1 round the HBTs and the nmos mirror and ntap1 round the n-well of the pmos mirror. A size that a generator cannot draw raises `PlacementError` with the rule that it breaks, before any file is written.

In rppd_array, `a` and `b` count the units of resistors A and B, each `width` x `length` um, and `connection` is `"series"` or `"parallel"`. The width takes whole 10 nm steps and the length whole 5 nm steps, from 0.5 um. The row reads the same from both ends, so a and b may not both be odd. guard_ring encloses a box of `width` x `height` um from the cell's origin, and `kind` is `"p"` for a ptap1 ring or `"n"` for an ntap1 ring in an n-well. `Cell.box` holds the box, and `check()` judges the ring closed round it.

The build draws the signed-off cells with these functions, at the sizes of their schematics and under their own names. hbt_quad is `hbt_array(name="hbt_quad")`, hbt_loop is `hbt_array(rows=8, columns=8, counts=[16, 16, 16, 16], name="hbt_loop")`, and hv_mirror_p, hv_mirror_n, cmim_array and rppd_array are the defaults of their functions under those names. guard_ring_p and guard_ring_n are `guard_ring(name="guard_ring_p")` and `guard_ring(kind="n", name="guard_ring_n")`. A cell of another size passes the geometry check, but only its own run of signoff's DRC and LVS signs it off.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help` describes it). It runs the kit's DRC and LVS, extracts each cell, runs the benches in `benches/` on the extracted netlists at every corner and over mismatch samples, and plants the faults of each configuration. Only a run whose last line reads `SIGNOFF PASS` is signed off. Any other last line, including `SIGNOFF OPEN`, means that the cells of that configuration are not signed off.

The specification is the set of `signoff/*.limits.toml` files, equal copies of the locked limits, each included by its configuration. `signoff/pending` lists every row, cell and fault that is not built or not met yet, with its reason.

signoff's DRC leaves out the kit's antenna rules, so `make test` runs them on every built cell before the tests. `python -m virtloop.checks.antenna build/gds/*.gds` runs the kit's DRC script with `--antenna_only` on each layout in a folder of its own, reads the results database that it writes and fails on any violation, on a missing layout, on a missing or unreadable database and on a run that exits with an error but records no violation. In `python -m virtloop.checks.antenna build/gds/*.gds` at revision 633406a it found no violation on hbt_quad, hbt_loop, hv_mirror_p, hv_mirror_n, cmim_array and muldiv.

Stretch rows gate nothing, and signoff prints a missed one as a note. A missed stretch row stands in `signoff/pending` under `virtloop:stretch:CELL_ROW` with its figure, a key of the project's own that signoff leaves to the project. In `signoff run signoff/muldiv.toml -j 5` at revision f113b49, on the extracted cell, bandwidth_low is 0.977 MHz at fast_hot_high against 5 MHz, because the node X loop slows with Q1's transconductance at I1 = 1 uA, and mismatch_untrimmed is -18.38 % to +16.72 % at 3σ over 40 samples against 4 %, as the plan expects from 16 units per junction before the trim. wide_range is met at 5.27 %.

## Cells

| Cell | Contents | Configuration | Placement path |
|---|---|---|---|
| hbt_quad | 2 x 2 npn13G2 units of two devices in common centroid, a ring of dummies and a ptap1 guard ring | signoff/primitives.toml | laygo2 placement and routing, klayout.db export |
| hbt_loop | 8 x 8 npn13G2 units of four devices of 16 units in common centroid, dummies and a ptap1 guard ring | signoff/primitives.toml | laygo2 placement and routing, klayout.db export |
| hv_mirror_p | a 1:1 low-voltage cascode sg13_hv_pmos mirror, 6 fingers of 10/3 um per side interdigitated with end dummies, cascodes of 2 fingers of 10/1 um, an ntap1 guard ring | signoff/primitives.toml | laygo2 placement, klayout.db export |
| hv_mirror_n | a 1:2 low-voltage cascode sg13_hv_nmos mirror, 4 fingers of 10/10 um on the diode side and 8 on the output side, interdigitated with end dummies, cascodes of 4 and 8 fingers of 10/1 um, a ptap1 guard ring | signoff/primitives.toml | laygo2 placement, klayout.db export |
| cmim_array | 2 x 1 cap_cmim units of 25.88 x 25.88 um on one Metal5 bottom plate, their top plates joined on TopMetal1, both plates brought down to Metal3 under the array | signoff/primitives.toml | laygo2 placement, klayout.db export |
| rppd_array | resistors A of 4 and B of 15 rppd units of 2/20 um in series, interleaved in one row with a dummy at each end, in a ptap1 guard ring | signoff/primitives.toml | laygo2 placement and routing, klayout.db export |
| guard_ring_p | a ptap1 ring round an empty box of 10 x 10 um | signoff/primitives.toml | laygo2 placement, klayout.db export |
| guard_ring_n | an ntap1 ring in an n-well round an empty box of 10 x 10 um | signoff/primitives.toml | laygo2 placement, klayout.db export |
| muldiv | the multiply-divide cell, I4 = I1·I2/I3, built on hbt_loop, two hv_mirror_p and cmim_array | signoff/muldiv.toml | templates placed at computed positions, wired by the cell's own channel router, klayout.db export |
| geomean | the geometric-mean loop, I3 = sqrt(I1·I2), one muldiv core, one copy_in and two copy_out | signoff/loops.toml | schematic only, written by `virtloop.mite` |
| sqrecip | the squaring-reciprocal loop, I3 = I1²/I2, one muldiv core, one copy_in and two copy_out | signoff/loops.toml | schematic only, written by `virtloop.mite` |

`python -m virtloop.build` reads each cell's schematic in netlist/ before it draws the cell. It refuses a line that it cannot read and an instance whose nodes do not match the ports of its kit device or subcircuit, each at its file and line, and it writes no GDS until every layout is drawn. A subcircuit comes from the same file, from CELL.spice beside it or from netlist/CELL.spice, and the kit's devices have the ports of the subcircuits in its ngspice models. The build prints the path that ran for each cell. Every template is placed on the laygo2 placement grid. The hbt arrays route their terminals on the laygo2 routing grid of Metal2 and Metal3. Their emitter straps, bars and cuts are laygo2 rectangles at computed positions, because they are wider than any wire of the routing grids. The mirror's wires are drawn as laygo2 rectangles at computed positions, because its source and drain strips sit off the routing tracks. In every cell, the side bars of a ring that do not start on the placement grid are positioned directly. The resistor array routes its ends on the same Metal2 and Metal3 grid, with Metal3 stubs drawn at computed positions from each unit's head, which lies off the horizontal tracks, to its track. The cmim array's plates, tab and via stacks are drawn as laygo2 rectangles at computed positions, because they follow the kit's plates, which lie off the grid, and the via templates hold no Via4 or TopVia1. klayout.db writes all GDS, with the kit's PCells stored as static cells.

### Ports

| Cell | Ports |
|---|---|
| hbt_quad | C1 B1 E1 C2 B2 E2 VSS |
| hbt_loop | C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 VSS |
| hv_mirror_p | IN OUT VCAS VDD |
| hv_mirror_n | IN OUT VCAS VSS |
| cmim_array | T VSS |
| rppd_array | A1 A2 B1 B2 VSS |
| guard_ring_p | VSS |
| guard_ring_n | VDD |
| muldiv | I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS |
| geomean, sqrecip | I1 I2 I3 IBIAS VDD VSS |

In hv_mirror_p, IN is the diode side. The input current flows out of IN into its driver, OUT sources the copy, and VCAS biases both cascode gates.

In hv_mirror_n, IN is the diode side as well. The input current flows into IN from its driver, OUT sinks twice that current, and VCAS biases both cascode gates. It holds the bandgap's 5 uA and 10 uA sinks, and its fingers are 10 um long, where hv_mirror_p's are 3 um, because an nmos at these currents runs near weak inversion, where only a longer finger keeps the mismatch row. In `signoff run signoff/primitives.toml` at revision 633406a, on the extracted cell, the project's row nmos_mirror_ratio is met with 0.164 % at fast_hot and 20 uA against 0.5 %, and nmos_mirror_mismatch with 0.883 % at 3σ over 40 samples against 1.5 %. The locked limits hold only the pmos mirror, so both rows stand in signoff/primitives.toml.

In cmim_array, T is the top plate of every unit and VSS the bottom plate. Each port is a vertical Metal3 segment, 200 nm wide and at least 1 um long, whose lower end is the lowest point of the cell, so that a router can take it straight down on Metal3. `cmim_array()` returns these lower ends in the cell's `ports`. For the built cell they are the following, in nm in the cell's frame, whose bounding box runs from (-150, -2700) to (26930, 53930).

| Port | Plate | Reached through | Lower end (x, y) |
|---|---|---|---|
| T | TopMetal1 | a TopMetal1 tab past the bottom edge, TopVia1, a Metal5 island, Via4, Metal4, Via3 | (12150, -2700) |
| VSS | Metal5 | Via4 in the plate's margin under the bottom unit, Metal4, Via3 | (13950, -2700) |

The units sit on the placement grid at a pitch of 27 um, the largest whole number of tracks that a unit's Metal5 spans, so that neighbouring bottom plates overlap. The generator also draws the bottom plate over all units as one rectangle, and the geometry check takes the array's centre from it.

In muldiv, I1, I2, I3 and IBIAS are the diode sides of sg13_hv_pmos mirrors. Each input current flows out of its pin into the driver, and the pin sits 0.83 V below VDD at 10 uA at the typical corner, 0.93 V at slow_cold and 0.68 V at fast_hot, and at 1.2 V or more up to 100 uA (the transfer bench of `signoff run signoff/muldiv.toml` at revision 51171e1, at 27 C, -40 C and 125 C). I4 sinks the output current and works from 1.2 V to VDD. TRIM[5:0] are static levels at 0 or VDD, and the default code is 100000.

### Resistor array

rppd_array gives the bandgap its resistor ratio. The plan sets R2/R1 near 3.7 with a 1:8 core, and R1 = 4 units with R2 = 15 units in series gives 3.75. The nearer pair 3:11 is refused by the parity rule, because both counts are odd, and 7:26 (3.71) takes 33 units against 19. A1 and A2 are the ends of R1, B1 and B2 those of R2, and VSS is the ptap1 ring, the dummies and every unit's body terminal. Each port is a Metal3 pin below or above the row, inside the ring.

The row reads B B A B B B A B B B B B A B B B A B B between its two dummies. The fewer units are spread evenly over each half of the row and the other half mirrors it, so both centroids fall on the row's centre. Each unit stands upright with its Metal1 heads at the bottom and top, and the chains run in the order of the row, joined at the top and bottom in turn on Metal2 tracks above and below the row, packed by the left-edge rule. Units stand at a pitch of 3.15 um, since the PCell's SalBlock overhangs each body by 200 nm and neighbouring blocks keep 420 nm apart (Sal.b). The kit's KLayout PCell draws EXTBlock itself, so the trap of Magic's rppd without EXTBlock does not arise here.

The unit is 2/20 um rather than 1/10 um, because the kit draws each unit's sheet resistance with a standard deviation of 1.5 % um, divided by the square root of its area, and its width with 0.01 um^1.5. A 1/10 um unit gives about 0.58 % a unit and a 3σ of the ratio near 0.98 %, at the edge of the 1 % row, and the 2/20 um unit, of the same resistance, about 0.27 % and 0.45 %. On the extracted cell, resistor_ratio is 4.9e-5 % at slow_cold against 0.5 %, and resistor_mismatch is -0.52 % to +0.48 % at 3σ over 40 samples against 1 % (`signoff run signoff/primitives.toml` at revision d672dbb). R1 reads 10.48 kohm at the typical corner, 11.41 kohm at slow_cold and 9.62 kohm at fast_hot.

### Guard rings

guard_ring_p and guard_ring_n are the stand-alone rings of the plan's guard_ring. Each ring is four tap bars 1 um wide, the width that an ntap1 needs for the nBuLay that it draws (NBL.a), on a band of three tracks outside the box grown to whole pitches, with 350 nm between the bars and the box. The side bars stand between the end bars, and Metal1 along each side bar closes the ring's Metal1 at the corners. hv_mirror_p and rppd_array draw their rings with the same code (`virtloop.primitives.guard_ring`). The n-well of an ntap1 ring covers its box, so that pmos devices placed there sit in the ring's well. The port is labelled on the left bar.

A lone ring's schematic holds its one port and no device, and its `.subckt` line gives the box as the parameters width and height, from which the build draws it. signoff reads ntap1 and ptap1 as wires, and its lvs fails any schematic of an analog configuration that holds no device, so the rings' lvs items stand in `signoff/pending` as tool rows. Their drc and pex pass, and the geometry check judges each ring closed round its box. The fault ring_gap of signoff/primitives.toml builds guard_ring_p under tests/faults/ring_gap.patch, which moves the right bar of a ring up by one grid step, and the geometry check must then fail with "ring is open".

### Emitter straps of the hbt arrays

Each emitter net of hbt_quad and hbt_loop has a path on Metal4 and Metal5 in parallel with its Metal3 trunk, because the 200 nm wires of Metal2 and Metal3 give a far unit some tens of ohms. Over every unit row each of the row's two devices has a Metal4 strap, 3.135 um tall, that runs from its net's bar past the last unit of that net in the row. Neighbouring straps keep 240 nm (Mn.e). The row's second device (Q2, Q4) takes the lower strap, from 1.245 to 4.38 um above the row's lower edge, and the first device (Q1, Q3) takes the upper one, from 4.62 to 7.755 um. Each unit's emitter rises from the PCell's Metal2 through two columns of three Via2 cuts, 410 nm apart, under a Metal3 pad. Its Metal3 tap meets its strap through two columns of Via3 cuts, four rows stacked on the Via2 columns under the lower strap and three rows hanging from the channel via under the upper one. The straps of a net end on a Metal5 bar over a dummy column through an array of Via4 cuts, E1 beside E4 on the left and E2 beside E3 on the right, so that a cell above can join E1 to E4 and E2 to E3 with a short Metal5 piece. The bars are not ports, and the Metal3 pins stay the only ones.

| Cell | Bars, x in nm in the cell's frame | y in nm |
|---|---|---|
| hbt_loop | E1 0 to 3030, E4 3270 to 6300, E3 56700 to 59730, E2 59970 to 63000 | 7995 to 61755 |
| hbt_quad | E1 0 to 6300, E2 18900 to 25200 | 7995 to 21255 |

### The multiply-divide cell

Q1 to Q4 of hbt_loop form an emitter-coupled loop. Q2 and Q3 are diodes on node F, which a flipped voltage follower holds near 0.4 to 0.7 V. Q1 and Q4 share node E, the drain of an 80/1 um tail. Q1's collector current meets the I1 copy at node X, and node X drives the tail gate through an sg13_hv_nmos follower, which forces Q1's current to equal I1. A 10 kOhm rppd resistor in series with 2 pF of cap_cmim compensates node X.

Both collectors of Q1 and Q4 have sg13_hv_nmos clamps of 100/1 and 400/1 um. The gate VC of Q4's clamp comes from a replica stack of one clamp-like nmos diode over one npn13G2 diode standing on node F, so the clamped collector sits near the base voltage of its device whatever node X and the I4 pin do. The gate VC1 of Q1's clamp is the source of a 2/3 um sg13_hv_pmos follower whose gate is node A, the base of Q1, and whose n-well is its own source, biased by 0.4·IBIAS and held by the gate of a 25/8 um sg13_hv_nmos of about 1 pF. C1N then follows the base of Q1 rather than a level fixed above ground. The follower is long so that VC1 stands high enough above node X to keep the clamp in triode where node X sits highest, at I1 = 10 nA. A clamp at the edge of conduction there would put a pole, its resistance against the capacitance on C1N, under the crossover of the node X loop. When I3 is absent and I4 drives the input of a following cell, the tail draws more than that input carries, the I4 pin collapses, and Q4 saturates and pulls node E towards ground. Q1's base stays within about a diode drop of node E, and C1N comes down with it. Q4's clamp keeps VC, because a gate that followed node E would let a saturated Q4 pull its own collector, and node E with it, further down.

The input mirrors and the I3 input are low-voltage cascodes, and their common gate VCAS comes from a 0.5/10 um pmos diode fed by a 0.3/60 um nmos whose gate sits at VDD. VCAS then sits 1.7 to 2.2 V below VDD over the corners, low enough that the cascodes keep the mirror devices out of triode at 100 uA, so that an input pin stays above 1.3 V at slow_cold and 2.7 V, and high enough to leave node X its room. The inputs take and copy their currents whether IBIAS is present or not. The I3 input and its copy have cascodes of four fingers of 10/0.5 um, and the copy's gates reach the I3 pin through a 1/0.5 um pmos, whose resistance and the gates' capacitance delay the copy by some nanoseconds, so that a fast step of I3 does not lift node F faster than the flipped follower can hold it. The I3 copy is a fixed segment of 0.8 and six segments from 0.2 down to 0.00625 that all drain into the copy's cascode. A segment's gate follows I3 through a pmos switch while its TRIM bit is high and sits at VDD while the bit is low, so no switch carries the copied current, and λ runs from 1/1.2 to 1/0.8.

The rest of the bias comes from IBIAS through sg13_hv_pmos and sg13_hv_nmos copies. A keep-alive current of 0.4·IBIAS reaches node E through an nmos follower whose gate is the clamp gate, so that the tail stays near its threshold at the smallest inputs and node E rises no higher than about the bases when an input falls to zero. The follower from node X reaches the tail gate through XCG, a copy of XCGR at 0.4 of its current, and XCGR stands on XTRR, a copy of the tail at about 1/110 that carries IBIAS. The tail gate can therefore rise no higher than XTRR's gate, and a missing I3 draws a bounded current instead of the milliamperes that Q4 could carry.

Without IBIAS, once VDD has settled, two weak currents from the VCAS line keep the cell defined. One lifts the gate of the flipped follower's lower device, which then holds node F, and with it the bases, near ground. The other keeps the limit's reference up, so that the tail carries at most a few tens of microamperes.

| Condition | What the cell does | Row that holds it |
|---|---|---|
| an input at 0 | node E stays within about a diode drop of the bases, so no emitter-base junction is reverse biased by more than reverse_veb's limit | reverse_veb |
| an input at 100 uA | the input pin stays at 1.2 V or more, the I4 pin's own compliance, so an output can drive an input | pin_transfer, pin_vce, pin_step, pin_wide and the other pin rows |
| I3 absent or late | the tail limit bounds I4 at about 460 to 840 uA over IBIAS = 4 to 6 uA and the corners | powerup_peak |
| I1 at 10 nA, the least rated input | node X sits highest and Q1's clamp stays in triode, so the node X loop keeps its phase margin | kick_error |
| I3 absent or late with I4 into the input of a following cell | the I4 pin collapses where the tail draws more than the input carries, Q4 saturates and node E falls, and Q1's clamp follows Q1's base down | vce_chained |
| IBIAS absent, VDD settled | node F and the bases stay near ground and the tail carries at most a few tens of microamperes | reverse_veb |
| IBIAS late during the supply ramp, the inputs present | the replica diode's emitter-base junction is reverse biased past reverse_veb's limit for part of a microsecond, as the datasheet's section Outside the rated range says | none, because reverse_veb is judged at DC |

### Layout of the multiply-divide cell

`virtloop.cells.muldiv` draws the cell from its schematic. It reads every sg13_hv device of netlist/muldiv.spice, turns each group of parallel instances into one PCell with a finger per instance and each series chain into one PCell whose inner strips are the chain's nodes, and refuses a schematic device that no row holds. The loop array, the input mirrors and the capacitors come from their own generators, each checked against its own schematic by `virtloop.build`. The bands of the floorplan, from the top, are these.

| Band | Contents |
|---|---|
| mirrors | Xin1 and Xin2, two hv_mirror_p side by side, with cmim_array over the left one |
| trim row | the trim segments XT5 to XT0, their gate switches XSW5 to XSW0 and pull-ups XPU5 to XPU0 and the inverter pmos XGP5 to XGP0, gates up; the inverter nmos XGN5 to XGN0 on their own ptap1 bar right of the trim row's n-well |
| shared tap | one ntap1 bar under both pmos rows |
| input row | the bias pmos XBPC and XBP0 to XBP5, the I3 input XI3A with its cascode XI3CA, the I3 copy's cascode XI3CB, the gate resistor XI3R and the copy's fixed segment XI3F, gates down |
| middle | XVW and the rppd XRC upright at the left edge, XWD and XBP6 in their own n-well above XKE in the upper corner, the follower XPA right of XKE in an n-well of its own with the capacitor XDC under it, XWV hanging in that n-well from XWD's tap, the tail limit's XTRR and XBN1 in a row of their own with gates down in the lower corner, a trunk corridor, hbt_loop, the replica diode XRPQ in its own ptap1 ring, and a second trunk corridor |
| nmos row | XCGR, XCG, XFOL, XTAIL, XCL1, XCL4, XRP1, XVB1, XVB2, XFV1 and XFV2, gates up, over a ptap1 bar |

Three routing channels lie under the mirrors, under the input row and under the middle band. Each row device has a gate bar of poly, contacts and Metal1 facing its channel. Strips on the row's supply reach its tap bar on Metal1, and every other strip that a net needs gets a local Metal2 wire over the device. Each terminal leaves on one Metal3 tap, at a free grid column, to its net's Metal2 track in the channel, and the tracks are packed by the left-edge rule. A net that reaches two or three channels gets a Metal3 trunk in one of the two corridors beside the loop array. VDD has Metal4 straps over the shared tap and the mirrors' source bands, joined down the left edge, and VSS straps over the two ptap1 bars, joined down the right edge. The two rows in the upper corner of the middle band and the follower face the channel under the input row, and their taps reach VDD, VSS and VC1 through it. The capacitor XDC faces the same channel with its gate, and its tap reaches VSS through the channel under the middle band. XVW (0.3/60 um) stands upright over its own ptap, with its gate bar along its right side. Its drain and gate go up to the channel under the input row, its tap down to the channel under the middle band. XWV (0.5/48 um) hangs upright from the tap bar of XWD's row, in the same n-well, with its source at the top. Its gate goes up to the channel under the input row and its drain down to the channel under the middle band. An ntap runs along XWV beside its gate bar, because its lower end would otherwise lie more than 20 um from a tap (LU.a). I1, I2, I3, IBIAS, TRIM5 to TRIM0 and I4 are labelled on their Metal2 tracks, VDD and VSS on their Metal4 straps.

cmim_array stands over the left mirror and the left ends of the trim row, the shared tap and the input row. The kit's deck has no rule that keeps a MIM off active devices, and the wiring under its Metal5 and TopMetal1 plates stays on Metal1 to Metal4, where the VDD straps are the only Metal4. The generator refuses any other block's Metal5 under the plates. Both terminals of the array come down on Metal3 into the channel under the input row, where XRC, which stands with its XC end up, meets the top plate.

The input row is longer than the trim row, and it runs on under the island together with the shared tap. The island stands 4.05 um above the trim row's base, so that its ptap keeps at least the 2.25 um from the n-well below that the island keeps from the trim row's n-well beside it.

XI3R sits between XI3CB and XI3F, so that its drain meets the copy's gates after a few microns of the channel under the input row. The gate line I3G reaches the gate switches of the trim row on a trunk in the corridor right of the loop array, beside the copy. Most of its taps are the switches' sources, and a trunk at their mean would stand in the left corridor, where I3G would run beside I3 along the channel under the input row and take one more track there.

XCG sits between XCGR and XFOL at the left end of the nmos row, so that node S runs on 2.25 um of one channel track from XCG's drain to XFOL's source. XTRR and XBN1 face these three across the channel under the middle band, and the tail limit's nets GR, G and VL meet in that channel, where XWV's drain joins VL. Only VL leaves it, on a trunk up to XBP4.

The plan asks for interdigitated rows with dummies at both ends and an n-well guard ring round each pmos row. The rows here have neither: the matched devices of the cell sit in the mirror and loop primitives, and the trim row and the input row share one ntap1 bar. The two mirrors set the width. The cell is 126.9 um wide and 148.8 um tall, 18,888 um2 as `signoff run signoff/muldiv.toml --only drc,lvs` reports it (`muldiv.area_um2`), against the area row's 20,000 um2.

The loop array's emitter bars of Q1 and Q4 are joined on Metal5 into one bar for node E, and those of Q2 and Q3 into one for node F.

### Wiring of the loop

signoff extracts the cell with capacitance only, and Magic gives the wires to an npn13G2 no resistance, while 1 ohm in an emitter path that carries Q4's 25 uA per unit is 0.1 % of I4 at -40 C. The cell is therefore signed off on a netlist of its own, `build/extracted/muldiv_wired.spice`, which `signoff/muldiv.toml` names through its `extracted` key. signoff accepts it because it matches the schematic and holds Magic's capacitance.

`python -m virtloop.build muldiv` writes it in three steps. It builds hbt_loop and muldiv, runs `signoff extract signoff/muldiv.toml muldiv -D wired=`, which takes the `extracted` key away so that Magic's netlist is written, and then `virtloop.wiring` counts the wires from the GDS and writes them into a copy of that netlist. Every fault's build does the same, so a planted fault reaches the netlist that is simulated. A layout that signoff extract refuses gets no wired netlist, and the build says so and goes on, so that signoff's lvs and pex fail on it.

`virtloop.wiring` reads the GDS with klayout.db and traces the nets of Metal1 to TopMetal1 through their cuts. It finds the loop units as the npn13G2 instances of the largest full grid whose base and emitter lie on different nets, and names each unit by its place in hbt_loop.gds, whose pin labels give its device. For each base and emitter net it keeps the shapes inside the array, cuts each metal into rectangles, and takes each rectangle as a wire along its longer side, at the kit's sheet resistance per square. The cuts of one via level between the same two rectangles count as one resistor, the kit's cut resistance divided by the number of cuts. The values come from the kit's interconnect file (libs.tech/parasitics/itf/sg13g2_typ.itf): 110 mOhm per square on Metal1, 88 mOhm on Metal2 to Metal5, 9 ohm per cut of Via1 to Via4. Where a wire of the net leaves the array, the network meets the netlist's node of the net, so the wiring outside the array stays a single node. Each unit's base and emitter get a node of their own, with resistors from it into the net's network, dead ends are dropped and chains of two resistors joined. The kit gives no temperature coefficient for its metals, and the network takes the typical values at every corner.

`python -m virtloop.wiring build/gds/muldiv.gds --primitive build/gds/hbt_loop.gds` prints the resistance from each unit's terminal to the points where its net leaves the array, the other units left open. The count fails on a unit whose terminal reaches no such point, a cut without metal on both sides, and a netlist whose npn13G2 instances do not match the layout's units junction by junction. On this revision it gives the following.

| Junction | Base, least and greatest (ohm) | Emitter, least and greatest (ohm) |
|---|---|---|
| Q1 | 43.53 (Q1_8_8), 83.73 (Q1_1_1) | 10.95 (Q1_8_1), 12.80 (Q1_1_8) |
| Q2 | 46.11 (Q2_8_7), 80.76 (Q2_1_2) | 10.63 (Q2_8_7), 11.73 (Q2_1_2) |
| Q3 | 48.09 (Q3_7_1), 82.34 (Q3_2_8) | 10.97 (Q3_7_8), 12.63 (Q3_2_1) |
| Q4 | 50.26 (Q4_7_2), 78.97 (Q4_2_7) | 10.58 (Q4_6_1), 11.58 (Q4_2_7) |

The base paths run along the 200 nm channel tracks and trunks and carry only base current. The emitter paths of Q1 and Q4 share the bars and trunks of node E, so most of each figure is common to both junctions, and what moves I4 is the difference between their own paths at their own currents. With a single Via2 cut on each emitter, as in the cell's first layout, the emitters read 19.6 to 21.9 ohm, and the divide point I1 = I2 = 20 uA, I3 = 1 uA gave 5.27 % at slow_cold and -40 C on the wired netlist (`signoff sim signoff/muldiv.toml transfer --corner slow_cold`), past the divide row. Three Via2 cuts in a column and a fourth Via3 row gave 4.68 %, and the second column of Via2 and Via3 cuts of this revision 4.41 %, against 3.71 % on Magic's netlist without the wires. The rest of each Q4 unit's own path is mostly the PCell's six Via1 cuts, 1.5 ohm, which the kit's generator fixes.

### Faults of the cell

Each fault is a patch in tests/faults whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project, rebuilds the cell with `python -m virtloop.build muldiv`, and expects the named check to fail. Four faults instead run one bench with `signoff sim`, which must end on a missed row, because their rows over every extracted corner would take too long in CI's fault phase. Three run on the schematic, two of them at the typical corner and clamp_gate_shared at slow_cold and -40 C, where its row is missed furthest. clamp_follower_short rebuilds the cell and runs the kick bench on the extracted cell at slow_devices_fast_passives and -40 C, because the schematic carries too little capacitance on C1N to show the oscillation.

| Fault | Patch | Check that must fail |
|---|---|---|
| double_area | Q4 also takes the 16 inner units of the loop array's outer dummy rows, in hbt_loop's schematic and in the array generator | spec:transfer_error |
| i3_mirror_2to1 | ten more fingers on the I3 copy's fixed segment, XI3F9 to XI3F18 | spec:transfer_error |
| layout_short | a Metal3 bar from the I4 wire to the nearest VSS wire of its channel | lvs |
| layout_open | the Metal3 spine of the Q4 bases in the loop array cut between its last channel track and its pin | lvs |
| spacing_cut | two Metal2 wires 100 nm apart under the replica diode | drc |
| keepalive_unheld | XKE's gate on its own drain, so the keep-alive current no longer holds node E near the bases | `signoff sim` of the vce bench, row reverse_veb |
| limit_reference_long | XTRR three times as long, so the tail limit lets about two and a half times the current through | `signoff sim` of the power-up bench, row powerup_peak |
| clamp_gate_shared | XCL1's gate on VC, the gate of Q4's clamp, so that C1N no longer follows the base of Q1 | `signoff sim` of the chained bench at slow_cold and -40 C, row vce_chained |
| clamp_follower_short | XPA 1 um long, so that VC1 stands too low to hold XCL1 in triode at I1 = 10 nA | `signoff sim` of the kick bench on the extracted cell at slow_devices_fast_passives and -40 C, row kick_error |
| cascode_gate_high | XBPC a third as long, so VCAS sits nearer VDD and the input mirrors fall into triode at 100 uA | spec:pin_wide |

### Benches

| Bench | Cell | Figures | Row |
|---|---|---|---|
| benches/mirror.sp | hv_mirror_p | ratio_error_pct, the greatest magnitude of Iout/Iin - 1 at 1, 10 and 20 uA with OUT at VDD - 1.2 V, and mc_error_pct, the signed error at 10 uA | mirror_ratio, mirror_mismatch |
| benches/mirror_n.sp | hv_mirror_n | ratio_error_pct, the greatest magnitude of Iout/(2·Iin) - 1 at 1, 10 and 20 uA with OUT at 1.2 V, and mc_error_pct, the signed error at 10 uA | nmos_mirror_ratio, nmos_mirror_mismatch |
| benches/resistor.sp | rppd_array | ratio_error_pct, the greatest magnitude of (R_B/R_A)/(b/a) - 1 at 5 and 10 uA through each resistor from its pins, and mc_error_pct, the signed error at 10 uA | resistor_ratio, resistor_mismatch |
| benches/hbtloop.sp | hbt_loop | is_ratio_pct, the signed I_S3·I_S4/(I_S1·I_S2) - 1 with each device a diode at 10 uA | loop_scale_spread |
| benches/transfer.sp | muldiv | error_pct over I1, I2 in {1, 2, 4.5, 10, 20} uA at I3 = 10 uA and IBIAS = 5 uA, and x_headroom_v, the least VDD - V(X) | transfer_error, pin_transfer |
| benches/divide.sp | muldiv | error_pct over the same grid at IBIAS = 4 and 6 uA, divide_error_pct over I1, I2 in {1, 20} uA at I3 = 1 and 20 uA and over I1 = I2 = 20 uA at I3 = 50 and 100 uA at IBIAS = 4, 5 and 6 uA, and x_headroom_v | transfer_error_ibias, divide_error, pin_divide |
| benches/mc.sp | muldiv | error_pct after a trim search at I1 = I2 = I3 = 10 uA, each code its own operating point, and untrimmed_error_pct at the default code, each the signed error of largest magnitude over I1, I2 in {1, 4.5, 20} uA | mismatch_3sigma, mismatch_untrimmed, pin_mc |
| benches/line.sp | muldiv | sens_pct_per_v over VDD from 2.7 to 3.6 V in 0.1 V steps | line_sensitivity, pin_line |
| benches/bias.sp | muldiv | iq_ua, (20·I(1 uA) - I(20 uA))/19 of the supply current, worst over IBIAS | bias_current, pin_bias |
| benches/ac.sp | muldiv | bw_mhz and bw_low_mhz, the least -3 dB frequency of I4 over IBIAS for a small signal on I1 | bandwidth, bandwidth_low, pin_ac |
| benches/step.sp | muldiv | overshoot_pct, the greatest overshoot of I4 over thirteen step cases and IBIAS, the last a step of I1 from zero to 10 uA | stability, pin_step |
| benches/wide.sp | muldiv | error_pct with I1, then I2, from 10 nA to 100 uA | wide_range, pin_wide |
| benches/kick.sp | muldiv | error_pct, the greatest magnitude of I4/(I1·I2/I3) - 1 from 100 to 110 us after I1 = 10 nA is kicked by 20 % for 0.2 us, at I2 = I3 = 10 uA, over IBIAS | kick_error, pin_kick |
| benches/powerup.sp | muldiv | peak_i4_ua, the greatest I4 while VDD, I1 and I2 rise from zero in 1 us and I3 arrives 20 us later, with IBIAS rising with VDD and with I3, over IBIAS, and settled_error_pct, I4 after I3 has arrived against 10 uA | powerup_peak, pin_powerup |
| benches/chained.sp, run by `python -m virtloop.checks.deck_vce --run` | muldiv | max_v, the greatest V_CE of any HBT with I4 into the IN pin of a copy_in, while VDD, I1 = I2 = 10 uA and IBIAS rise from zero in 1 us, I3 arrives 20 us later and falls to zero again from 30 us | vce_chained |
| `python -m virtloop.checks.vce` | muldiv | max_v, the greatest V_CE of any HBT, and loop_min_v, the least V_CE of the loop units where every input is from 1 to 100 uA and the I4 pin from 1.2 V to VDD, over IBIAS; reverse_veb_v, the greatest V_E - V_B of any HBT, also with inputs at zero and IBIAS absent; pin_min_v, the least input pin voltage | vce_max, loop_min_vce, reverse_veb, pin_vce |

The vce command bench finds every HBT of the netlist that signoff simulates with `virtloop.checks.hbts` and reads V_CE and V_E - V_B from the node voltages. At IBIAS = 4, 5 and 6 uA it sweeps each input from 10 nA to 100 uA with the others at 10 uA, and the divide points, with the I4 pin at 1.0 and 1.2 V and VDD. A level of 1.5 V gave no worst case at any corner in `signoff sim signoff/muldiv.toml vce --schematic`, and it was left out to shorten the bench. This path starts and ends with every input at 10 uA, where the I4 pin steps from one level to the next, and ngspice may take 200 iterations at each of its points. Without these, the pin's step at I1 = 10 nA failed to converge at slow_cold_high, and the step where a rising I3 takes the tail off its limit at slow_devices_fast_passives. Each input then falls from 10 nA to zero in a sweep of its own, geometrically towards 1 fA and linearly to zero on the same steps, with the I4 pin at 1.0 V and at VDD, and without IBIAS the same inputs and the divide points are swept again with the pin at 1.0 V. In that schematic run no row's worst case lay on the sweeps without IBIAS, which at two pin levels were a third of the bench's steps. An absent IBIAS is taken as 1 nA, the leakage of a driver that is off, because at exactly zero the bias line floats and the dc solution on the extracted cell has no continuation that converges at every corner. Every sweep starts from a fresh operating point after a reset, and none leaves a zero point, where node X flips too steeply. The bench also prints loop_min_wide_v, the least loop V_CE over every nonzero point, which no row holds. A diode-connected Q3 at 10 nA and 125 C sits near 0.24 V, so only the rated range can hold 0.3 V.

Two of the vce bench's figures were simulated again at one point each with a plain ngspice deck, on Magic's netlist of the typical corner from `signoff run signoff/muldiv.toml` on the layout before the wiring was counted. reverse_veb_v is 0.2936 V on a unit of Q4 with I1 at 0, I2 = I3 = 10 uA, IBIAS = 6 uA and the I4 pin at 3.3 V, and the plain deck, which lowers I1 from 10 nA to 0 in steps of 0.25 nA, gives V_E - V_B = 0.2941 V on Q4 and on Q1. pin_min_v is 2.0409 V on the I1 pin at I1 = 100 uA, IBIAS = 5 uA, and the plain deck's operating point gives the same 2.0409 V. A fresh operating point at I1 = 0 finds another solution, with node E 0.47 V below the bases, so the bench reaches every zero point by a fall, which here gives the higher reading.

Every bench that forces an input current writes the voltages of the I1, I2 and I3 pins to a raw file, and `python -m virtloop.checks.pins FILE` prints pin_min_v, their least value, as the bench's post command. The power-up bench reads them from 2 us on, once VDD has settled. Each pin row shares its bench's runs, at IBIAS = 4, 5 and 6 uA where the bench runs them. The rows are the project's own, at the I4 pin's compliance of 1.2 V.

The transfer bench sweeps the grid at IBIAS = 5 uA alone, so that the two faults that must fail transfer_error simulate one sweep at each corner and temperature. The divide bench holds the grid at IBIAS = 4 and 6 uA and the divide points, under the project's rows transfer_error_ibias and divide_error at the same 5 % limit.

After each transfer and divide run, `virtloop.checks.reference` reads the raw file and the netlist, takes I_S of each junction from its units' collector currents and its V_BE, predicts I4 from the pin currents with the ideal law, and prints the recomputed figures beside predicted_error_pct, the greatest gap between the simulated and the predicted I4.

These checks read ngspice's ascii raw files through `virtloop.checks.raw`, which fails on a binary or complex plot, a header, variable or value it cannot read, a plot that ends early or runs on past its No. Points, and a vector that a check asks for and the plot lacks.

The geometry check, `python -m virtloop.checks.geometry build/gds/*.gds`, reads each GDS and fails when a guard ring is open or misses a transistor or HBT, or when the centroids of matched devices differ by more than 5 nm. The units of an rppd resistor are grouped through the nets that they share apart from the ring's, so that each resistor in series or in parallel is one group, and the two resistors' centroids must meet within the limit. A cell with a ring and no device is a lone guard ring, which must be one closed ring, and with `--box X0 Y0 X1 Y1` in nm it must also hold that box in its hole. A cmim device, whose units all share T and VSS, is matched against its array instead. The centroid of its MIM units must lie within the same limit of the centre of the bottom plate that the generator draws over them. Capacitors need no guard ring. `make test` runs the check on every built primitive. The multiply-divide cell fails it, because the rows of its own devices have no guard rings (the project's design review, row 23).

## Networks and loops

A MITE network is described in TOML by its input matrix W_in (N x N) and output matrix W_out (M x N). `python -m virtloop.mite FILE` computes the exponent matrix Λ = W_out·W_in⁻¹ exactly in rational numbers, prints it with each row's sum and junction counts, and with `--netlist OUT` writes the network as a subcircuit.

    python -m virtloop.mite examples/geomean.toml --netlist build/netlist/geomean.spice

| Key | Value |
|---|---|
| w_in | N rows of N weights, each an integer or a fraction in a string such as "1/2" |
| w_out | M rows of N weights |
| inputs | N port names, I1 to IN when left out |
| outputs | M port names, O1 to OM when left out |
| name | the subcircuit's name, the file's stem when left out |

A row of Λ that sums to 1 describes a loop that is independent of process and temperature. A row with another sum is printed with a note, and `--netlist` refuses it unless `--reference` is given, which adds the input IREF with the exponent that makes the row sum to 1. A singular W_in, a weight that is not a number, a ragged or empty matrix and a shape mismatch each stop the command with one line that names the file and, for a matrix, the row and column. Nothing is written then, and `--debug` shows the traceback.

Each row becomes a chain of muldiv cores at the default trim code. With d the common denominator of the row and p = d·Λ, input n appears p_n times as a numerator where p_n > 0 and -p_n times as a denominator where p_n < 0, and d - 1 copies of the row's own output are further denominators. The first core multiplies two numerators and divides by the first denominator, and each further core multiplies the previous core's I4 by the next numerator and divides by the next denominator. A current that feeds one pin is wired straight to it. One that feeds several goes into a copy_in and comes out of one copy_out for each pin. IBIAS goes straight to a single core and is copied to each of several.

| Subcircuit | Ports | Function |
|---|---|---|
| copy_in | IN VCAS VDD VSS | takes the current drawn from IN through a cascoded sg13_hv_pmos diode, as a muldiv input pin does, and biases VCAS |
| copy_out | IN VCAS OUT VDD VSS | sinks a copy of the current at IN from OUT, through a cascoded sg13_hv_pmos leg and an sg13_hv_nmos mirror with a stacked-diode cascode |

Their schematics are netlist/copy_in.spice and netlist/copy_out.spice. The written subcircuit has the ports of the inputs, then IREF where it was added, the outputs, IBIAS, VDD and VSS, and holds only muldiv, copy_in and copy_out instances.

| Example | W_in | W_out | Λ | Written as |
|---|---|---|---|---|
| examples/geomean.toml | [[2,0],[0,2]] | [[1,1]] | [1/2, 1/2] | one core on I1 and I2, divided by a copy of its own output, with a second copy as the output I3 |
| examples/sqrecip.toml | [[1,1],[0,2]] | [[2,0]] | [2, -1] | one core on two copies of I1, divided by I2, its I4 the output I3 |
| examples/multrecip.toml | [[1,0,1],[0,1,1],[0,0,2]] | [[1,1,0]] | [1, 1, -1] | the bare core, I4 = I1·I2/I3 |

The examples are the networks of Multiple-Input Translinear Element Networks, Section VI. `make build` writes the geometric-mean and squaring-reciprocal loops into build/netlist, and signoff/loops.toml judges them as the cells geomean and sqrecip, whose ports are I1 I2 I3 IBIAS VDD VSS. Neither is laid out yet, so each of their rows stands in `signoff/pending` and is held on the schematics alone.

| Bench | Cell | Figures | Row |
|---|---|---|---|
| benches/geomean.sp | geomean | error_pct, the greatest magnitude of I3/sqrt(I1·I2) - 1 over I1, I2 in {1, 2, 4.5, 10, 20} uA | geomean_error |
| benches/sqrecip.sp | sqrecip | error_pct, the greatest magnitude of I3·I2/I1² - 1 over I1 from 2 to 20 uA at I2 = 10 uA and I2 from 5 to 20 uA at I1 = 10 uA | sqrecip_error |
| benches/geomean_powerup.sp | geomean | settled_error_pct, the greatest magnitude of I3/10 uA - 1 20 us after VDD rises from zero in 1 us and in 20 us, and settling_us | powerup_error |
| benches/loops_vce.sp | both | max_v, the greatest V_CE of any HBT over the points of both error benches and both ramps of both loops, and of a third loop, a squaring-reciprocal one at I1 = 4 uA whose I2 of 16 uA arrives 20 us after the supply and whose output drives the IN pin of a copy_in | vce_max |

In `signoff run signoff/loops.toml -j 2` at revision fb35c95, which took 325 s for its rows, every row was met on the schematics.

| Row | Limit | Worst | Corner | Where |
|---|---|---|---|---|
| geomean_error | 5 % | 0.296 % | fast_hot | I1 = I2 = 1 uA |
| sqrecip_error | 5 % | 1.032 % | fast_hot | I1 = 2 uA, I2 = 10 uA |
| vce_max | 1.5 V | 1.177 V | slow_cold | a Q4 unit of the squaring-reciprocal core, 0.97 us into the 1 us ramp |
| powerup_error | 5 % | 0.064 % | fast_hot | both ramps |

The geometric-mean loop divides by a copy of its own output, so zero output is also an operating point. powerup_error is the project's own row that holds the loop away from it. Its inputs are drawn by sinks that follow their currents only while the pins stay above about 0.2 V, as in the muldiv power-up bench. The outputs are held at 1.5 V in every bench but the late loop of the V_CE bench, whose output drives a copy_in.

The vce bench saves only the nets of the HBTs of each core, and `python -m virtloop.checks.deck_vce DECK RAW` prints max_v as its post command. It finds the cells among the deck's instances, walks their netlist with `virtloop.checks.hbts`, passes over a cell that holds no HBT, such as copy_in, and fails on a net that the raw file lacks or holds as not a number, and on a deck whose cells hold no HBT. tests/test_deck_vce.py checks that the bench saves every net that the walker finds in the built loops.

The chained bench of the multiply-divide cell is a deck of the same kind, which `deck_vce --run` runs as signoff's command bench, because the extracted cell names its HBT nets differently from the schematic and a deck cannot list them for both. The command writes the deck into the run folder with the corner's header and the cell's netlist after its title, the deck's own includes taken from the deck's folder, and the header's parameters and a .save of every collector and emitter net before the control section. The header's parameters follow the deck's own, so that `--at ibias=4u` overrides the deck's default of 5 uA. It removes the raw files named on its command line, runs ngspice, fails on any error that ngspice reports, and then reads the raw files as the post command does. Its figure was simulated again with a plain ngspice deck that measures V(C4N) - V(E) of that unit with .meas, on the cells of the fast_hot_high run at -40 C of `signoff run signoff/muldiv.toml -j 3` at revision fb35c95. Both give 1.0980 V on the Q4 unit Q4_7_7, 20.65 us into the run, while I3 arrives.

## Views of the multiply-divide cell

A designer takes muldiv as a hard block through four views besides its schematic and layout. `python -m virtloop.build muldiv` writes each of them into build/views after the GDS, and the symbol, the LEF and the model source are committed in views/. signoff's rebuilt check compares the committed symbol and LEF with the ones just built, and its lef check judges the LEF against the layout.

| View | File | Written by | Check |
|---|---|---|---|
| symbol | views/muldiv.sym | `python -m virtloop.views symbol`, from the `.subckt muldiv` line of netlist/muldiv.spice and the pin kinds of `virtloop.views` | `python -m virtloop.views check-symbol`, and signoff's rebuilt |
| LEF | views/muldiv.lef | Magic's `lef write -hide` through virtloop/lef.tcl, from build/gds/muldiv.gds read after `gds readonly true` | signoff's lef and rebuilt, and `python -m virtloop.views check-lef` |
| Verilog-A model | views/muldiv.va, compiled into build/views/muldiv.osdi by OpenVAF | drawn from the figures of the extracted cell | `python -m virtloop.checks.model` |
| datasheet | doc/muldiv.rst | its tables and plots by `python -m virtloop.datasheet` | each figure names its run |

The pin kinds give each port its direction in the symbol and the LEF.

| Kind | Pins | xschem dir | LEF DIRECTION | LEF USE |
|---|---|---|---|---|
| current input | I1 I2 I3 IBIAS | in | INPUT | ANALOG |
| current output | I4 | out | OUTPUT | ANALOG |
| digital input | TRIM5 to TRIM0 | in | INPUT | SIGNAL |
| supply | VDD | inout | INOUT | POWER |
| ground | VSS | inout | INOUT | GROUND |

The symbol is of type subcircuit and marked spice_primitive, so xschem netlists an instance as `x1 I1 I2 I3 I4 IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS muldiv` and writes no empty `.subckt` of its own. A netlist that uses it includes netlist/muldiv.spice. The symbol check runs xschem in batch mode, with a home folder of its own, on tests/cases/muldiv_symbol_test.sch, which places the symbol with a net named after each pin, and fails unless the instance's nets and the symbol's pins follow the `.subckt` line. The test schematic is drawn to the symbol's pin positions, so a change of the symbol's drawing needs it drawn again.

The LEF has a PIN for each port in the subcircuit's order, the signal pins on their labelled Metal2 shapes and the supplies on their labelled Metal4 straps. All other poly and metal up to TopMetal1 is under OBS. Magic's port command only warns about a missing name, so virtloop/lef.tcl asks for each port first and exits 1 when the layout lacks one. The LEF pin check fails unless the LEF has a PIN for every port and no other.

### Verilog-A model

views/muldiv.va is a behavioural model of the cell for system simulation in ngspice, with the ports in the subcircuit's order. ngspice loads it with `osdi build/views/muldiv.osdi` in .spiceinit or in .control, and a netlist places it as an N element of a model of type muldiv. The build fails when OpenVAF does.

The model draws each input current out of its pin through a diode law fitted to the cell's pin voltages, and sinks I4 = scale·I1·I2/(copy·I3) into the I4 pin, with copy = fixed_segment + trim_step·code and each TRIM bit a smooth step at VDD/2. I4 passes a single pole, a tail limit proportional to IBIAS bounds it, and it falls smoothly to zero as the I4 pin drops below about 0.7 V. VDD supplies a bias current that scales with IBIAS and the copies of I1, I2 and I3.

| Parameter | Default | Meaning |
|---|---|---|
| scale | 1 | factor on the law, for a sample's scale error |
| fixed_segment, trim_step | 0.8, 0.00625 | the I3 copy's fixed segment and the weight of TRIM0 |
| pin_current, pin_threshold, pin_slope | 1.414 uA, 0.633 V, 1.44 | diode law of the I1, I2 and I3 pins |
| bias_current | 0.367 uA | the same law's specific current on the IBIAS pin |
| bandwidth | 7.51 MHz | the pole, bw_mhz of the ac bench at the typical corner |
| output_limit | 668 uA | the tail limit at bias_nominal |
| output_knee, output_width | 0.62 V, 40 mV | the fall of I4 at a low pin voltage |
| bias_nominal, supply_current, supply_fixed | 5 uA, 43.57 uA, 2.46 uA | the zero-signal supply current at bias_nominal, and its part that does not follow IBIAS |

The defaults are figures of the extracted cell at the typical corner, 3.3 V and 27 C, from `signoff sim signoff/muldiv.toml` of the transfer, ac and bias benches and from operating points of the same netlist in plain ngspice decks, which are not kept in the repository. bandwidth, supply_current and supply_fixed come from the ac and bias benches of `signoff run signoff/muldiv.toml -j 5` at revision f113b49, and the others from the earlier layout before Q1's clamp took its own gate, which does not reach the inputs or the tail limit. The model follows no temperature, corner or mismatch, and it leaves out the cell's own transfer error and line sensitivity. It keeps its pole at small inputs, where the cell slows to 1.79 MHz at I1 = I2 = 1 uA and IBIAS = 5 uA, and below about 0.62 V its output current falls to zero, where the cell's I4 pin reverses and sources current. Without IBIAS its output is zero.

`python -m virtloop.checks.model` checks the module's ports against the subcircuit's, runs the transfer bench's sweep on the model, runs `signoff sim signoff/muldiv.toml transfer --corner typical --at temp=27` on the signed-off extraction, and fails when I4 of the model and of the cell differ by more than 1 % at any point of the grid. `make test` runs it. Its cell run goes into build/model/cell, because signoff sim empties the folder it writes to. In `python -m virtloop.checks.model` on the cell of revision f113b49 with this page's defaults the worst point is -0.269 %, at I1 = I2 = 1 uA and I3 = 10 uA, and in tests/test_model.py a copy of the model with the law 2 % high fails by 1.7 to 2.1 %.

## Datasheet

doc/muldiv.rst is the cell's datasheet. Its specification table, its corner table and its plots are written by `python -m virtloop.datasheet` into doc/muldiv/ from the folder of a `signoff run signoff/muldiv.toml`, and each generated file names that run. The generator takes every row from the configuration, picks each row's worst value and its place from the run's spec/values.csv, and fails when that pick differs from the worst of signoff's spec/table.md, when a row lacks a line or a value, and on a file it cannot read. The trim table and the histogram come from `make mc`, and the crossings tables from `make crossings`. The output compliance comes from benches/compliance.sp, which lowers the I4 pin from VDD to 0 V at four operating points and prints the knee where I4 has fallen 1 % below its value at VDD. doc/muldiv.toml holds that bench, so only `make datasheet` runs it, at typical, slow_cold and fast_hot_high, and the generator fails when its own knee read from the raw file differs from the deck's measure by more than 10 mV. `make datasheet SOURCE="..."` runs the compliance bench and then the generator on the last runs. SOURCE, MC_SOURCE, CROSSINGS_SOURCE and COMPLIANCE_SOURCE are the words that name each run in the datasheet.

## Mismatch and crossing runs

`make mc` and `make crossings` run outside CI and write their reports into build/. Both take `JOBS`, the number of cores given to signoff.

`make mc` runs the mc bench at the typical corner on the extracted cell over 300 samples into build/mc/300, and over the sign-off run's 40 samples into build/mc/40. `python -m virtloop.checks.samples` then reads each sample's figures from its run log, computes the mean, σ and 3σ of the trimmed and the untrimmed error, and checks that the 40-sample σ lies within the 99 % chi-square bounds that the 300-sample σ gives for 40 samples, and the 40-sample mean within 2.576 σ/√40 of the 300-sample mean. It writes build/mc/report.md and the samples as build/mc/samples.csv for the datasheet's histogram, and fails on a bound that is missed, a sample without a value and a log it cannot read. With the default seed the 40 samples repeat the first 40 of the 300, so the check tests how well 40 samples estimate the spread, not two independent draws. In the commands of `make mc` with two jobs at revision f113b49, which took 40 minutes beside other runs, the trimmed 3σ was 2.73 % and the untrimmed 16.67 % over 300 samples, and both 40-sample figures lay within their bounds.

`make crossings` runs the transfer bench through crossings/muldiv.toml at the crossings of the ranges that the nine corners do not hold, the HBTs against the MOS devices and the skewed MOS corners at 2.7 V, each at the rows' three temperatures and at IBIAS = 4, 5 and 6 uA through the deck's parameter ibias. `python -m virtloop.crossings` writes build/crossings/report.md with each figure, its margin to its row and VDD - V(X), and fails on a run without its figures. In the commands of `make crossings`, run at revision f113b49 with two and three jobs, every run met transfer_error and pin_transfer, and the least VDD - V(X) was 0.90 V at ss devices with bcs HBTs, -40 C and IBIAS = 6 uA. The chained bench met vce_chained at IBIAS = 4 and 6 uA at every corner, with 1.109 V at worst, at fast_hot_high, IBIAS = 6 uA and -40 C. The target then runs the line, wide, mc and chained benches, which CI runs at IBIAS = 5 uA alone, at 4 and 6 uA at every corner, the chained bench also at its three temperatures, with `signoff sim signoff/muldiv.toml line wide mc chained --at ibias=4u,6u` into build/crossings/ibias, and `python -m virtloop.checks.table` fails it when signoff's spec/table.md of that run holds a missed binding row or a status it cannot read. The wide bench prints x_headroom_v up to an input of 100 uA there. The four crossings run the transfer bench alone, whose grid stops at 20 uA, so VDD - V(X) at 100 uA is measured at the nine corners but not at the crossings.

## Second extraction

`make pex` extracts muldiv a second time with klayout-pex's 2.5D engine, apart from signoff and outside CI. `python -m virtloop.pex muldiv` runs kpex on a flat copy of the layout, compares the devices with the schematic, names the nets as the schematic does, and writes build/pex/muldiv.spice and the report build/pex/muldiv.md, which states the engine, the layers extracted and what was left out. The target then runs `signoff extract`, compares the capacitance on node X of the two netlists, and fails if they differ by more than a factor of 2, and it re-simulates the transfer and ac benches at the typical corner on the klayout-pex netlist through pex/muldiv.toml, a configuration that names that netlist as the cell's extraction. CI runs only signoff/*.toml and so never runs it. `make pex CELL=hv_mirror_p PEX_NET=OUT PEX_SIGNOFF=signoff/primitives.toml PEX_BENCHES=mirror PEX_DEFINES=` does the same for the mirror.

The engine runs in its capacitance mode, so the netlist holds no wiring resistance, and the taps are written as wires. In `make pex` on the layout before the second column of emitter cuts, when the transfer bench still held the divide points, klayout-pex finds 45.2 fF on node X against signoff's 73.8 fF (a ratio of 0.612) and 1291 fF in all against 1987 fF. On the klayout-pex netlist at the typical corner, transfer_error is 1.67 % at 125 C and divide_error 3.16 % at -40 C, and bandwidth is 7.41 MHz, with bandwidth_low at 1.48 MHz.

## Layout of the repository

| Folder | Contents |
|---|---|
| virtloop/ | the library: `library` (the primitives' functions and `Cell`), `kit` (the kit's folder), `tech` (layers, rules, grids), `templates`, `export`, `schematic`, `build`, `wiring`, `views`, `veriloga`, `datasheet`, `command` (the one-line errors of the commands), `primitives/` (the generators), `cells/` (`rows`, `channels`, `muldiv`), `mite` (network description to netlist), `checks/` (`geometry`, `antenna`, `hbts`, `raw`, `vce`, `deck_vce`, `pins`, `reference`, `model`) |
| examples/ | the network descriptions of the published examples |
| netlist/ | the schematic of every cell in SPICE, each unit its own instance |
| benches/ | the ngspice benches that print the figures of the specification |
| signoff/ | sign-off configurations, limits and the pending list |
| pex/ | configurations that simulate the klayout-pex netlists, outside CI |
| crossings/ | the configuration of make crossings, outside CI |
| tests/ | pytest tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| views/ | the committed symbol, LEF and Verilog-A model of the multiply-divide cell |
| doc/ | the datasheet of the multiply-divide cell with its generated tables and plots in doc/muldiv/, the configuration of its compliance run, and the design review |
