# hoya-tiles

hoya-tiles is a Tcl library that tiles hand-drawn Magic leaf cells into layout primitives on SKY130 (sky130A).
Each primitive writes its layout and, from the same parameters, its schematic netlist, so that LVS compares two independent views.
The library will carry two blocks built only from its primitives, a Q-enhanced 900 MHz bandpass amplifier and the capless LDO that supplies it, for sub-GHz receiver front ends.

This release contains the multi-finger RF device in nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt, the interdigitated pair and the common-centroid mirror in nfet_01v8_lvt and pfet_01v8_lvt, the res_xhigh_po unit string, and the grounded p+ guard ring.
The other primitives and both blocks are not built yet, and `signoff/pending` lists every part, row and bench that is still open.

## Setting up

You need a machine with these tools on the path:

| Tool | Used for |
|---|---|
| Magic 8.3 | drawing leaves and tiles, GDS output, extraction inside `signoff` |
| netgen | LVS inside `signoff` |
| ngspice 45 | the benches and the bench tests |
| KLayout | the kit's DRC deck inside `signoff` |
| Tcl 8.6 with tcltest | the library's test suites, run inside Magic |
| GNU make | the two commands below |
| `signoff` | the project's sign-off |

The sky130A kit must be in `$PDK_ROOT/sky130A` (the Makefile takes `/opt/pdk` when `PDK_ROOT` is not set).
`signoff` also reads the locked specification in `../shared/lock`, so the project is checked out beside the team's shared folder.

Two commands cover the work:

```
make          # build every tile case from source, run the ring check on each, and run signoff run on every configuration
make test     # the tcltest suites, everything that make runs, and the schematic runs
```

`make test` is what CI runs (`.ci/run`, which first installs make, Tcl, KLayout or Python from Debian where the machine lacks them, and stops with a message where Magic, ngspice, netgen or `signoff` is missing, since Debian packages none of them at the versions used here).
Note that only a last line of `SIGNOFF PASS` from `signoff` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the open-items list, and `make` goes on past it.

## Using the library

The package loads inside Magic with the kit's magicrc:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% lappend auto_path hoya
% package require hoya
% hoya::device my_input -type nlvt -width 4 -fingers 16
% hoya::pair my_pair -type nlvt -width 4 -fingers 32
% hoya::resistor my_bias -units 8 -connect series
```

Each call writes `NAME.mag`, `NAME.gds` and `NAME.spice` into `build/tiles/` (set `hoya::outdir` to change it).
The three files are written under temporary names and moved into place together, so a call that fails leaves no partial output behind.
A bad parameter stops the call with an error that names the parameter and its allowed values.

### Multi-finger RF device

`hoya::device NAME ?options?` draws N gate fingers that share their source and drain diffusion, with the gate contacted at both ends, inside a grounded p+ ring.

| Option | Default | Allowed values |
|---|---|---|
| `-type` | `nlvt` | `nlvt`, `plvt` or `nnvt` (see the next table) |
| `-width` | `1` | a finger width that has a leaf of that type |
| `-fingers` | `2` | 1 to 64 |
| `-length` | the type's length | the type's length only |
| `-spacing` | `0.5` | 0.3 to 5 um from the device to the ring, on the 5 nm grid |
| `-strips` | `1` | 1 to 4 tap strips in the ring |

| Type | Device | Length | Widths | Finger pitch |
|---|---|---|---|---|
| `nlvt` | nfet_01v8_lvt | 0.35 um | 1, 2 or 4 um | 0.66 um |
| `plvt` | pfet_01v8_lvt | 0.35 um | 1, 3 or 5 um | 0.66 um |
| `nnvt` | nfet_03v3_nvt (native, thick oxide) | 0.5 um | 1 or 4 um | 0.8 um |

The widths are ones for which the kit's model has a bin at the type's length, because ngspice stops with "could not find a valid modelname" on a size without one.
A new width is a new leaf in `leaf/draw.tcl`, and `hoya::device` finds it from the leaf's name.

| Port | Layer | Description |
|---|---|---|
| D | met2 | drain bus above the fingers |
| G | met1 | gate, joining the gate buses at the left end |
| S | met2 | source bus below the fingers |
| B | met1 | n-well of a `plvt` tile, on its n-tap strip (a `plvt` tile only) |
| VSS | met1 | ring and substrate |

The layout and the netlist give the ports in the order of this table (D G S B VSS for a `plvt` tile, D G S VSS for the n-type tiles).
The source columns sit on both outer edges and the drain columns between them.
The body of an n-type device is the substrate, which the ring taps, so an n-type tile has no body port and its netlist ties the body to VSS.
A `plvt` tile ties the body of every finger to B, and its n-well lies inside the ring with the rest of the device.
Each finger is a device of its own in the netlist (no `m` factor), as Magic extracts it.

### Interdigitated pair

`hoya::pair NAME ?options?` draws two matched devices, A and B, as two-finger groups in ABBA order (A B B A A B B A ...), with dummy fingers at both ends, inside a grounded p+ ring.

| Option | Default | Allowed values |
|---|---|---|
| `-type` | `nlvt` | `nlvt` (nfet_01v8_lvt) or `plvt` (pfet_01v8_lvt) |
| `-width` | `1` | a finger width that has a group leaf of that type and length (1 or 4 um for `nlvt`, 1 or 5 um for `plvt`, and only 4 or 5 um at L = 4 um) |
| `-length` | `0.35` | `0.35`, `0.5` or `4` um |
| `-fingers` | `4` | fingers of each device, a multiple of 4 from 4 to 32 |
| `-dummies` | `2` | dummy fingers at each end, 2 or 4 |
| `-spacing` | `0.5` | 0.3 to 5 um from the device to the ring, on the 5 nm grid |
| `-strips` | `1` | 1 to 4 tap strips in the ring |

| Port | Layer | Description |
|---|---|---|
| DA | met2 | drain bus of A below the groups |
| DB | met2 | drain bus of B above the groups |
| GA | met1 | gate line of A along the lower gate heads |
| GB | met1 | gate line of B along the upper gate heads |
| S | met3 | common source bus across the middle of the groups |
| B | met1 | n-well, on the lower n-tap strip (a `plvt` tile only) |
| VSS | met1 | ring and substrate |

The layout and the netlist give the ports in this order (DA DB GA GB S B VSS for a `plvt` tile, DA DB GA GB S VSS for an `nlvt` tile).
Each group holds two fingers of one device, with their shared drain column in the middle and a source column on each side, and neighbouring groups share their source columns.
The A groups stand upright with their gate head at the bottom, and the B groups are placed upside down with the head at the top, so B is wired like A turned over.
Each drain column runs on met2 down to DA (A) or up to DB (B), and each gate head joins its device's met1 gate line.
Both gate lines run over every group that is not a dummy, so they have the same length.
Every source column steps up through via1, a met2 stub and via2 to the S bus, which covers the diffusion height on met3.

The dummy groups of the left end stand upright and those of the right end upside down, so each gate line has a dummy head beside one of its ends.
Every terminal of a dummy (the gate head and all three columns) is tied to S, and LVS drops the dummies as shorted devices.
The netlist has one line per finger, `DA GA S body` for A, `DB GB S body` for B and `S S S body` for a dummy, where the body is VSS for `nlvt` and B for `plvt`.

A source column between two conducting fingers carries the current of both, while a column shared with a dummy carries the current of one finger.
The device whose groups sit at the ends of the order (A in the pair) therefore has a smaller source drop in its two outermost fingers.
In a pair of 32 fingers a side this is negligible, but note it when you use the smallest sizes.

### Common-centroid mirror

`hoya::mirror NAME ?options?` draws an input device and an output device of N times its size as two-finger groups in a common-centroid order, with dummy fingers at both ends, inside a grounded p+ ring.

| Option | Default | Allowed values |
|---|---|---|
| `-type` | `nlvt` | `nlvt` or `plvt` |
| `-width` | `1` | as for the pair |
| `-length` | `0.5` | `0.35`, `0.5` or `4` um |
| `-fingers` | `4` | fingers of the input device, an even number from 2 to 16 |
| `-ratio` | `1` | the output device's size over the input device's, 1 to 8 |
| `-dummies` | `2` | dummy fingers at each end, 2 or 4 |
| `-spacing` | `0.5` | 0.3 to 5 um from the device to the ring, on the 5 nm grid |
| `-strips` | `1` | 1 to 4 tap strips in the ring |

The default length is 0.5 um because the kit's mismatch at 0.35 um leaves even a 1:1 nfet_01v8_lvt mirror at 2 mA with a 3-sigma output error near 3 %.
A mirror that must meet the 3 % bound of `mirror_error_mc` at 100 uA needs L = 4 um, as the reference mirror case has (see `reports/matching-probe.md`).

| Port | Layer | Description |
|---|---|---|
| DIN | met2 | input drain and every active gate, bus below the groups |
| DOUT | met2 | output drain bus above the groups |
| S | met3 | common source bus across the middle of the groups |
| B | met1 | n-well, on the lower n-tap strip (a `plvt` tile only) |
| VSS | met1 | ring and substrate |

The input device has F/2 groups and the output device N F/2 groups.
The order is a palindrome of input (I) and output (O) groups, built from the centre outwards:

1. When the group count is odd, the centre group belongs to the device whose count is odd.
2. Each half then holds h positions, counted from the centre, of which a take input groups (half the even part of the input count).
3. Input group j of a half (from 0) takes position floor((2j + 1) h / 2a), the middle of the j-th of a equal stretches of the half, and output groups fill the rest.
4. The left half is the mirror image of the right.

Both devices are then symmetric about the centre, so their centroids fall on it.
A palindrome can hold an odd count on one side only, so F and N that give odd group counts on both sides (F/2 and N both odd) are refused with an error that names `-fingers` and `-ratio`.
For example, F = 4 with N = 1 gives I O O I, and F = 2 with N = 4 gives O O I O O.

Every group stands upright, so all active gate heads lie on one met1 gate line along the bottom.
The input drain columns run down on met2 to DIN, each joined to the gate line by a via where it crosses it, and the output drain columns run up to DOUT.
Sources and dummies are wired as in the pair, and the netlist has one line per finger, `DIN DIN S body` for the input, `DOUT DIN S body` for the output and `S S S body` for a dummy.

The input groups take the ends of the order in a 1:1 mirror, so they get the lighter source columns beside the dummies that the pair section describes.
The lighter columns lower the output current a little. In the `make test` run recorded in `reports/ci-budget.md`, the `mirror` bench read -0.17 % (tt), -0.14 % (ss_hot) and -0.21 % (ff_cold) on the extracted reference case at L = 4 um, where the schematic gives none.

### res_xhigh_po unit string

`hoya::resistor NAME ?options?` draws N res_xhigh_po units side by side on a 1.8 um pitch and joins them in series or in parallel, with dummy units at both ends.
It has no transistor, so it has no guard ring and no ground port.

| Option | Default | Allowed values |
|---|---|---|
| `-units` | `1` | 1 to 32 |
| `-connect` | `series` | `series` or `parallel` |
| `-dummies` | `1` | dummy units at each end, 0 to 2 |

| Port | Layer | Description |
|---|---|---|
| A | met2 | bus below the units |
| B | met2 | bus above the units, which also ties every dummy |

The layout and the netlist give the ports in this order (A B).
Every unit has a body of 1.41 by 4 um and is modelled as sky130_fd_pr__res_xhigh_po_1p41 with L = 4.16 um, about 6.19 kOhm at tt and 25 C.
A string of N units in series is N times that, and N units in parallel are a Nth of it, so one tile spans about 194 Ohm to 198 kOhm.
The model's sheet resistance moves with temperature (about -0.25 % per degree), and its corners move it further.

A series string runs up the first unit from A and turns at alternate ends, where met1 straps join the terminals of neighbouring units.
In parallel, every bottom terminal joins A and every top terminal joins B.
A terminal on A or B steps up through via1 to a met2 column that runs to its bus.
When a series string has an even number of units, its last end lies at the bottom, and the met2 column of that end runs up over the last unit to B.

Both terminals of every dummy are tied to B by a met2 column over the dummy, since the tile has only A and B, so no dummy floats.
LVS drops the dummies as shorted devices.

The netlist has one line per unit in the order of the row, `XR1 A n1 VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16` for the first unit of a series string and `XRD1 B B VSUBS ...` for a dummy.
The third terminal is the substrate under the units, which the kit's model needs for its capacitance and its substrate voltage coefficient.
In the schematic it is a net of the tile's own (VSUBS), while the extracted netlist ties the substrate to ground.
Keep diffusion and other poly 0.48 um from the units (poly.9) when you place the tile, and note that the outer units lie 0.195 um inside the ends of the buses.

### Guard ring

`hoya::ring NAME -cell INNER ?-spacing UM? ?-strips N?` encloses a tile that is already built in `build/tiles/` in a closed p+ tap ring tied to VSS.
The new cell keeps the inner ports in their order and adds VSS when the inner cell has none.
Its netlist holds the inner cell's subcircuit and one instance of it.
Spacing runs from 0.3 to 10 um, and strips from 1 to 4.
Each side is a whole number of 0.72 um tap pieces, so the ring grows to fit around the inner cell.

### Ring check

Extraction cannot show a missing guard ring, because the substrate is one node with or without it, so the library has a layout check of its own:

```
bin/ringcheck -path leaf build/tiles/dev_nlvt_w2_f8.mag
```

The check reads a saved layout and its subcells (beside the layout, then in each `-path` folder), flattens them in 5 nm steps, and takes the p+ tap and its contacts as ring material.
It then floods the plane from outside the cell on a grid made of the edges of the ring material and the transistors, and a transistor that the flood reaches has no closed ring.
The flood passes diagonally between two ring pieces that meet only at a corner.
Each piece of ring material must also be joined through tap, li and metal to a label of the ground net (`VSS`, or the nets given with `-ground`, which may be repeated), and to no label of another net.
A ring that carries two of the ground names fails as well.
A label of a subcell counts, so the ring of an inner tile may be tied to that tile's own VSS port.

The top cell is checked, and so is every subcell below it that has cells of its own and holds a transistor, each flattened alone from its own border.
So a tile that lost its ring fails even inside a block whose outer ring encloses it.
Leaves are not checked alone, because a lone finger has no ring.

The check prints one line for each cell it checked, with the count of transistors of each type, and ends with `ring check: PASS` (exit 0) or `ring check: FAIL` (exit 1).
A failure names the cell and where it lies, in um of that cell:

| Failure | Meaning |
|---|---|
| `TYPE at (X0, Y0) to (X1, Y1) um has no closed ring` | the flood reached this transistor |
| `ring material at (X, Y) um is not on the ground net VSS` | no label of the ground net is joined to this ring |
| `ring material at (X, Y) um joins VSS to NET` | the ring is also joined to another net |
| `no transistor layer that the check reads` | the layout holds no transistor, or none of a layer the check knows |
| `FILE line N: ...` | the file is missing, is not a Magic layout, has an unknown layer or a line that cannot be read, or lacks its `<< end >>` line |

Connections through diffusion or poly are not followed, so a ring tied to ground only through a transistor's source diffusion fails.
An arrayed use is not read and fails, because the tiles place each copy on its own.
`make ringcheck` runs the check on every case but the MIM arrays and resistor strings (`mim_*` and `res_*`), which hold no transistor, with `VSS` and `VN` (the lower plate of a bypass filler) as ground names, and `make` and `make test` run it before `signoff`.

### Leaf cells

The leaves in `leaf/` are drawn by `leaf/draw.tcl` with Magic's paint commands, and the committed `.mag` files are its output (`make leaves` draws them again).
Each leaf has its origin at the lower left of its abutment box, which its `FIXED_BBOX` property also gives.

| Leaf | Contents |
|---|---|
| `nlvt_finger_1`, `_2`, `_4` | one nfet_01v8_lvt finger, L = 0.35 um, W = 1, 2 or 4 um, with its source and drain columns (licon, li, mcon, met1) on both edges and a poly, li and met1 gate bus at each end |
| `plvt_finger_1`, `_3`, `_5` | one pfet_01v8_lvt finger, L = 0.35 um, W = 1, 3 or 5 um, drawn like the nfet_01v8_lvt finger over an n-tap strip, all in an n-well |
| `nnvt_finger_1`, `_4` | one nfet_03v3_nvt finger, L = 0.5 um, W = 1 or 4 um, drawn like the nfet_01v8_lvt finger on thick-oxide diffusion |
| `nlvt_group_1_l0p35`, `nlvt_group_4_l0p35`, `nlvt_group_1_l0p5`, `nlvt_group_4_l0p5` | two nfet_01v8_lvt fingers of W = 1 or 4 um at L = 0.35 or 0.5 um (source column, gate, drain column, gate, source column), with both gates joined by a poly, li and met1 head at the bottom only |
| `nlvt_group_4_l4`, `plvt_group_5_l4` | the same two groups at L = 4 um, for mirrors whose matching needs the long gate |
| `plvt_group_1_l0p35`, `plvt_group_5_l0p35`, `plvt_group_1_l0p5`, `plvt_group_5_l0p5` | the same for pfet_01v8_lvt at W = 1 or 5 um, with an n-tap strip at both ends, all in an n-well |
| `ptap_side` | 0.72 um of p+ tap strip, 0.41 um wide, with licon, li, mcon and met1 |
| `ptap_corner` | a 0.41 um square of the same |
| `xres_unit_1p41_l4` | one res_xhigh_po unit, a uhrpoly body of W = 1.41 um and L = 4 um with an xpc terminal at each end, and li, mcon and a met1 pad over each terminal |

Neighbouring fingers share a source or drain column by overlapping its identical geometry, so the finger pitch is the width of the leaf.
A finger leaf is W + 1.06 um high, with the channel 0.53 um above its lower edge, except the `plvt` finger.

The `plvt` finger is W + 1.66 um high.
Its n-tap strip (n+ tap with licon, li, mcon and met1, 0.29 um high) runs across the whole pitch from 0.18 um above the lower edge, so that abutted fingers form one strip.
The bottom gate bus starts 0.6 um above the lower edge and the channel 1.13 um above it.
The n-well covers the whole height of the leaf and reaches 0.325 um past both side edges, which gives 0.18 um around the diffusion of the outer fingers of a tile.

The `nnvt` finger is drawn in Magic's `nnfet` and `mvndiff` layers with `mvndiffc` contacts.
Magic adds the thick-oxide and native markers from these layers when it writes GDS.
Its pitch of 0.8 um comes from the 0.5 um gate and the spacing of the diffusion contacts to the gate.

The group leaves of the pair and the mirror are two finger pitches wide, so 1.32 um at L = 0.35 um, 1.6 um at L = 0.5 um, where the wider gate needs a finger pitch of 0.8 um, and 8.62 um at L = 4 um, which keeps the 0.155 um margins of the 0.35 um gate.
An `nlvt` group is W + 1.06 um high with the channel 0.53 um above its lower edge, and a `plvt` group is W + 2.26 um high with the channel 1.13 um up.
The gate head (0.33 um of poly) starts at the lower edge of an `nlvt` group and 0.6 um above it in a `plvt` group, and the same space is left empty at the top.
So the diffusion is centred, and a copy turned upside down keeps its columns on the same rows and abuts its neighbours.
The head spans the two gates only, which leaves the finger pitch less the gate length (0.31 or 0.3 um) between the heads of neighbouring groups.
The `plvt` group has its n-tap strips (0.29 um high) 0.18 um from its lower and upper edges, across the whole width, so abutted groups form two strips.
Neighbouring groups share a source column by overlapping its identical geometry, as the finger leaves do.

The resistor unit is 1.8 um wide and 8.32 um high.
Its body is centred across the width and runs from 2.16 to 6.16 um up, between two terminals of 1.41 by 2.16 um.
Each terminal holds two licon slots of 0.19 by 2 um with the 0.08 um li margin around them (licon.1c, li.5), which Magic generates from the `xpc` layer.
The pitch leaves 0.39 um between the poly of neighbouring units, where poly.2 asks 0.21 um.
Magic extracts the unit as sky130_fd_pr__res_xhigh_po_1p41 with l = 4.16 um, the body and the 0.08 um from each of its ends to the slots.
The kit has models for widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um only.
The width of 1.41 um keeps the body mismatch of one unit near 2 % (the model's 4.64 % over the square root of W L in square um), and the 4 um body gives a unit of a few kOhm for bias resistors and the tuner's loads.

`make leaves` leaves the file of an unchanged leaf as it was, because Magic would otherwise stamp a new time into every save.

## Sign-off

`signoff/tiles.toml` lists every case in `tests/cases/` as a cell and defines the `rf` bench (`benches/rf.spice`).
It includes the locked specification `signoff/tiles.limits.toml`.
The `rf` bench searches the gate voltage by bisection (30 halvings of 0 to vdd) for 10 uA per um of width with the drain at vdd/3, on the largest nfet_01v8_lvt device case.
It then reports fT as f times the short-circuit current gain at 1 GHz, and reports nothing when the bias cannot be reached or when the gain at 0.5 GHz does not show the 20 dB per decade slope within 3 %.

The `pair` bench (`benches/pair.spice`) measures the input offset of the reference pair case `pair_nlvt_w4_f32`, as the LDO's error amplifier will use it.
Both gates sit about vdd/3 and both drains are held at 2 vdd/3, with 20 uA of ideal tail current.
The bench searches the differential gate voltage v(GA) - v(GB) by bisection (30 halvings of -25 to +25 mV) for equal drain currents and prints it as `offset_mv`.
It prints nothing when the balance lies outside that span, or when the two currents still differ by more than 1e-4 of their sum at the end of the search.

The `mirror` bench (`benches/mirror.spice`) drives 100 uA into DIN of the reference mirror case `mirror_nlvt_w4_f4_r1_l4` (L = 4 um), holds DOUT at the voltage that DIN settles at, and prints `error_pct`, the output current over the ratio times the input current, less one, in percent.
It prints nothing when DIN settles outside the supply.
`signoff` runs both benches at every corner and over 30 fixed-seed mismatch samples at tt, which the `pair_offset` and `mirror_error_mc` rows judge as the mean plus and minus three sigma.

| Case | Primitive | Size |
|---|---|---|
| `dev_nlvt_w1_f2` | device | 2 fingers of 1 um |
| `dev_nlvt_w2_f8` | device | 8 fingers of 2 um |
| `dev_nlvt_w4_f16` | device | 16 fingers of 4 um, the `rf` case |
| `ring_dev_nlvt_w1_f2` | ring | two strips around `dev_nlvt_w1_f2` |
| `dev_plvt_w1_f2` | device | 2 pfet_01v8_lvt fingers of 1 um |
| `dev_plvt_w3_f8` | device | 8 pfet_01v8_lvt fingers of 3 um |
| `dev_plvt_w5_f16` | device | 16 pfet_01v8_lvt fingers of 5 um |
| `dev_nnvt_w1_f2` | device | 2 nfet_03v3_nvt fingers of 1 um |
| `dev_nnvt_w4_f8` | device | 8 nfet_03v3_nvt fingers of 4 um |
| `pair_nlvt_w1_f4` | pair | 4 fingers a side of 1 um, the `pair_spacing_cut` case |
| `pair_nlvt_w4_f32` | pair | 32 fingers a side of 4 um, the reference pair of the `pair` bench |
| `pair_nlvt_w4_f8_l0p5` | pair | 8 fingers a side of 4 um at L = 0.5 um, 4 dummies at each end |
| `pair_plvt_w1_f4` | pair | 4 pfet_01v8_lvt fingers a side of 1 um |
| `pair_plvt_w5_f8` | pair | 8 pfet_01v8_lvt fingers a side of 5 um |
| `pair_plvt_w5_f16_l0p5` | pair | 16 pfet_01v8_lvt fingers a side of 5 um at L = 0.5 um |
| `mirror_nlvt_w1_f2_r2` | mirror | 2 input fingers of 1 um, ratio 2 (O I O) |
| `mirror_nlvt_w4_f4_r1` | mirror | 4 input fingers of 4 um, ratio 1 (I O O I) |
| `mirror_nlvt_w4_f4_r1_l4` | mirror | the same at L = 4 um, the reference mirror of the `mirror` bench |
| `mirror_plvt_w5_f4_r1_l4` | mirror | 4 pfet_01v8_lvt input fingers of 5 um at L = 4 um, ratio 1, as an active load |
| `mirror_nlvt_w4_f2_r4` | mirror | 2 input fingers of 4 um, ratio 4 (O O I O O) |
| `mirror_nlvt_w4_f8_r8` | mirror | 8 input fingers of 4 um, ratio 8, 4 dummies at each end |
| `mirror_plvt_w1_f2_r2` | mirror | 2 pfet_01v8_lvt input fingers of 1 um, ratio 2 (O I O) |
| `mirror_plvt_w5_f4_r1` | mirror | 4 pfet_01v8_lvt input fingers of 5 um, ratio 1 (I O O I) |
| `mirror_plvt_w5_f6_r2_l0p35` | mirror | 6 pfet_01v8_lvt input fingers of 5 um at L = 0.35 um, ratio 2, with an input group at the centre (O I O O I O O I O) |
| `res_s4` | resistor | 4 units in series, one dummy at each end (24.8 kOhm), whose last end lies at the bottom |
| `res_s15_d2` | resistor | 15 units in series, two dummies at each end (92.9 kOhm), whose last end lies at the top |
| `res_p4` | resistor | 4 units in parallel, one dummy at each end (1.55 kOhm) |

The mirror cases use L = 0.5 um unless their name says otherwise (`_l4` is L = 4 um), and the pair cases L = 0.35 um.

Three planted faults test the checks, each a patch under `tests/faults/` that `signoff` applies to a copy of the project.
`ring_deleted` deletes the ring pieces of `dev_nlvt_w2_f8` after it is built, and `make ringcheck` must then fail naming that tile.
`ring_deleted_inner` deletes the ring pieces of `dev_nlvt_w1_f2` after `ring_dev_nlvt_w1_f2` is built around it, so the outer ring still encloses every transistor, and the check of `ring_dev_nlvt_w1_f2` must still fail naming the inner tile.
`pair_spacing_cut` moves the first B group of `pair_nlvt_w1_f4` one 5 nm grid step towards its A neighbour after the tile is built, so the source columns that it shares no longer lie on its neighbours' columns, and `drc` must fail on that tile.

The tiles are extracted with wire resistance as well as capacitance (`parasitics = "rc"`), because gate and source resistance matter to the RF users of the device.
In the `make test` run recorded in `reports/ci-budget.md`, `rf_ft` read 7.17 GHz (tt), 6.43 GHz (ss_hot) and 8.27 GHz (ff_cold) on the extracted netlist, against a least value of 5 GHz.
The same run read `pair_offset` from -2.74 to 2.59 mV (mean plus and minus 3 sigma of 30 samples, against 5 mV) and `mirror_error_mc` from -1.04 to 0.90 % (against 3 %), and ended `SIGNOFF PASS tiles`.

The resistor cases are extracted with wire resistance too, since Magic's resistance extraction runs through on them.
LVS does not compare resistor bodies, and it merges units in series and in parallel into one resistor between A and B, so it cannot tell a series string from a parallel one or a wrong unit count.
`rescheck.test` covers this by measuring each extracted case.
In the run that added the cases, it read 24.84 kOhm for `res_s4`, 93.08 kOhm for `res_s15_d2` and 1.552 kOhm for `res_p4`, within 0.25 % of the hand figures.

## Tests

`make suites` runs the tcltest suites in `tests/` inside one Magic process:

| Suite | Covers |
|---|---|
| `device.test` | every parameter check of `hoya::device` and `hoya::ring` just past its limits, for each device type where the limits differ, missing and garbled values, that a refused or failed call leaves no file, and the ports and netlists of each type |
| `netlist.test` | the netlist writer with each model and the resistor line, and the reader of subcircuit ports |
| `leaf.test` | the committed leaves equal what `leaf/draw.tcl` draws, each finger and group leaf has the pitch and height that its primitive places it at, each group leaf is symmetric in height but for its gate head, which is contacted at the bottom only, the resistor unit has the body, terminals, pitch and height that `hoya::resistor` places it at, and each leaf is clean in Magic's full rules but the latch-up tap distance (LU.2), which a lone finger cannot meet and which the sign-off DRC checks on every tile |
| `ringcheck.test` | the ring check on the layouts in `tests/cases/ringcheck/`, whose answers are known by construction (a closed ring, a gap of one grid step, pieces that meet only at a corner, a device abutting the ring from outside, a ring not tied to ground and one tied to another port too, two devices of which one is outside in both orders of the file, a bare tile inside a ringed block, missing and garbled files), and on a device tile built in the test, before and after its ring pieces are deleted in Magic. It also compares the check's flattening plane by plane with Magic's own `flatten` |
| `match.test` | every parameter check of `hoya::pair` and `hoya::mirror` just past its limits on both sides, missing and garbled values, that a refused call leaves no file, the ABBA order and the orientation of each group of the pair, the common-centroid order of every accepted fingers and ratio and of every mirror case (a palindrome with the right group counts and both centroids on the centre), and the ports and netlists of each type |
| `matchbench.test` | the `pair` bench on an ideal pair with a planted offset of either sign (read within 1 uV), an offset just inside and just past the 25 mV span on either side, and a dead side; the `mirror` bench on ideal 1:1 and 1:4 mirrors with planted errors of either sign, an output resistance that shows where DOUT is held, a wrong ratio and an input outside the supply; and both benches against their reference case files |
| `resistor.test` | every parameter check of `hoya::resistor` just past its limits on both sides, missing and garbled values, that a refused call leaves no file, the port order, the series and parallel netlists, the resistance in units between A and B of the netlist of every accepted size, and the same from Magic's extraction of seven tiles built in the test, which cover every kind of end (one to six units, both connections, no dummy to two) |
| `rescheck.test` | each resistor case, extracted by `signoff extract` and measured between A and B in one ngspice DC run, against a hand figure from the drawn size and the kit's sheet and head resistance, failing past 10 %, and the judging procedure alone on values just inside and just past 10 % on both sides, garbled values, missing and garbled netlists and garbled ngspice output |
| `rf.test` | the `rf` bench on an ideal device of known gm and Cgg (fT within 2 %), a bias just inside and just past reach, a slope error just inside and just past 3 %, and the bench's case against the largest device case |

## Design review

Every finding of a review of the plan has a row in `doc/design_review.rst`, with the failing case, its severity, the fix or the reason for none, the test or run that covers it, and its status.
