# hoya-tiles

hoya-tiles is a Tcl library that tiles hand-drawn Magic leaf cells into layout primitives on SKY130 (sky130A).
Each primitive writes its layout and, from the same parameters, its schematic netlist, so that LVS compares two independent views.
The library will carry two blocks built only from its primitives, a Q-enhanced 900 MHz bandpass amplifier and the capless LDO that supplies it, for sub-GHz receiver front ends.

This release contains the multi-finger RF device in nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt, the interdigitated pair and the common-centroid mirror in nfet_01v8_lvt and pfet_01v8_lvt, the MIM unit array, the bypass-capacitor filler, and the grounded p+ guard ring.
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
% hoya::mim my_tank -rows 3 -columns 3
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

### MIM unit array

`hoya::mim NAME ?options?` draws a rows by columns array of `mim_unit` leaves (cap_mim_m3_1), with a border of dummy units around it.

| Option | Default | Allowed values |
|---|---|---|
| `-rows` | `1` | 1 to 16 |
| `-columns` | `1` | 1 to 16 |
| `-dummies` | `1` | 0 to 2 units of dummy border on each side |

| Port | Layer | Description |
|---|---|---|
| TOP | met4 | top plates of the active units, joined over the whole active block |
| BOT | met3 | bottom plate, shared by every unit, labelled on the apron below the units |

The layout and the netlist give the ports in this order, because LVS takes the top plate of a MIM first.
The netlist has one line per active unit, `TOP BOT sky130_fd_pr__cap_mim_m3_1 W=9 L=9`, and no line for a dummy.
Each unit gives 2 fF/um2 times 9.15 um squared, about 167 fF at the nominal corner, since the kit's model adds 0.15 um to each side of the drawn MIM.
So a 3 by 3 array gives about 1.5 pF for the amplifier's tank, and a single unit or a row of two suits the Miller tuner.
The tile has no VSS port and no ring, because it holds no transistor.
The bottom plate carries nearly all of the array's capacitance to the substrate (48 fF in the extracted `mim_r3_c3`, where TOP has none), so put TOP on the sensitive node and BOT on the grounded or driven one.

The units abut on a 10 um pitch, so their metal3 forms one bottom plate, and the tile adds a 0.6 um apron of metal3 around them.
The top plates of the active units are joined by one metal4 sheet, which ends 1 um from the top plates of the dummies.
The top plates of the dummies are joined by a metal4 frame and tied to the apron by via3 strips along all four sides, so every dummy is shorted from BOT to BOT and LVS drops it.
With a dummy border the frame encloses TOP on metal4, so you reach TOP from metal5 through via4 over the active units.
With `-dummies 0` there is no frame and TOP can leave the tile on metal4.

### Bypass-capacitor filler

`hoya::filler NAME ?options?` tiles `filler_unit` leaves, each a MIM unit stacked over an nfet_01v8_lvt MOS capacitor, inside a grounded p+ ring.

| Option | Default | Allowed values |
|---|---|---|
| `-columns` | `1` | 1 to 32 |
| `-rows` | `1` | 1 to 32 |

| Port | Layer | Description |
|---|---|---|
| VP | met3 | gates and the MIM's bottom plate, labelled on a 0.4 um tab below the units |
| VN | met1 | ring and substrate, with the sources, drains, taps and the MIM's top plate |

The layout and the netlist give the ports in this order.
Each unit has four gates of L = 2 um and W = 8.5 um on VP, with their sources, drains and body on VN, and one MIM with its bottom plate (metal3) on VP and its top plate (metal4) on VN.
The body of the MOS capacitor is the substrate, which the ring taps, so VN is the filler's ground net and the ring carries the VN label.
The netlist has four lines `VN VP VN VN sky130_fd_pr__nfet_01v8_lvt L=2 W=8.5` and one line `VN VP sky130_fd_pr__cap_mim_m3_1 W=9 L=9` for each unit.

The MIM is stacked this way round because each unit's gates reach the bottom plate through a via2 strip beside the MIM, while the top plate needs a metal3 island 1.4 um from any MIM and is brought down only at the two ends of the rows.
At each end, the top plate steps down through such an island to a metal2 spine that joins the metal2 sheets of the rows, and the spine steps down to a metal1 band that reaches out to the ring.
The MOS capacitor needs VP above VN to invert its channel, so tie VP to the supply and VN to ground.
Each gate gives 135 fF with VP 1.8 V above VN, 132 fF at 1.2 V and 126 fF at 0.8 V, but only 39 fF with VP at VN.
At VP = 1.8 V a unit gives about 740 fF, of which about 540 fF is the MOS capacitor.
The gate length keeps the channel's resistance low at 900 MHz, and the extracted `filler_c2_r2` shows 5.7 ohm of series resistance there against 60 ohm of reactance.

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
| `mim_unit` | one cap_mim_m3_1 unit, a 9 um square MIM centred on a 10 um square of metal3, with its via3 contact and metal4 over the MIM |
| `filler_unit` | the same MIM over four nfet_01v8_lvt gates of L = 2 um and W = 8.5 um, with a p+ tap strip, a metal2 sheet and metal4 over the whole pitch |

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

Both capacitor leaves are 10 um square, with the MIM 0.5 um inside each edge.
Neighbouring units thus keep 1 um between their MIMs (capm.2a asks 0.84 um), and their metal3 abuts into one bottom plate.
The MIM's contact to metal4 lies 0.08 um inside it, and Magic cuts the via3 squares another 0.06 um in, which gives the 0.14 um that capm.4 asks.
In `mim_unit` the metal4 covers the MIM only, so the tile decides which units join.

In `filler_unit` the five source and drain columns lie on a 2.5 um pitch from the left edge to the right, so neighbouring units share their outer columns, and the diffusion runs from 0.85 to 9.35 um up.
The gates are joined by a poly head along the top, which reaches the bottom plate through a via1 and via2 strip 0.11 um above the MIM (capm.8 asks 0.1 um).
The columns run down on metal1 to a p+ tap strip (0.18 to 0.47 um up, across the whole pitch) and up through via1 to a metal2 sheet.
The tap strip keeps every diffusion within 15 um of a tap (LU.2), which the ring alone cannot do in a wide filler.
Metal4 covers the whole pitch, so the top plates of abutted units join.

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
| `mim_r1_c1_d0` | mim | one unit with no dummy border |
| `mim_r3_c3` | mim | 3 by 3 units with one dummy unit around them, about 1.5 pF for the tank |
| `mim_r4_c4_d2` | mim | 4 by 4 units with a dummy border two units wide |
| `mim_r8_c8` | mim | 8 by 8 units with one dummy unit around them |
| `filler_c2_r2` | filler | 2 by 2 units |
| `filler_c4_r4` | filler | 4 by 4 units |
| `filler_c8_r4` | filler | 8 columns by 4 rows of units |

The mirror cases use L = 0.5 um unless their name says otherwise (`_l4` is L = 4 um), and the pair cases L = 0.35 um.

Three planted faults test the checks, each a patch under `tests/faults/` that `signoff` applies to a copy of the project.
`ring_deleted` deletes the ring pieces of `dev_nlvt_w2_f8` after it is built, and `make ringcheck` must then fail naming that tile.
`ring_deleted_inner` deletes the ring pieces of `dev_nlvt_w1_f2` after `ring_dev_nlvt_w1_f2` is built around it, so the outer ring still encloses every transistor, and the check of `ring_dev_nlvt_w1_f2` must still fail naming the inner tile.
`pair_spacing_cut` moves the first B group of `pair_nlvt_w1_f4` one 5 nm grid step towards its A neighbour after the tile is built, so the source columns that it shares no longer lie on its neighbours' columns, and `drc` must fail on that tile.

The tiles are extracted with wire resistance as well as capacitance (`parasitics = "rc"`), because gate and source resistance matter to the RF users of the device.
The MIM arrays are extracted with capacitance only (`parasitics = "c"` in their `[[cell]]` entries), because Magic's resistance extraction is slow or fails on a cell with no MOS.
In the `make test` run recorded in `reports/ci-budget.md`, `rf_ft` read 7.17 GHz (tt), 6.43 GHz (ss_hot) and 8.27 GHz (ff_cold) on the extracted netlist, against a least value of 5 GHz.
The same run read `pair_offset` from -2.74 to 2.59 mV (mean plus and minus 3 sigma of 30 samples, against 5 mV) and `mirror_error_mc` from -1.04 to 0.90 % (against 3 %), and ended `SIGNOFF PASS tiles`.

## Tests

`make suites` runs the tcltest suites in `tests/` inside one Magic process:

| Suite | Covers |
|---|---|
| `device.test` | every parameter check of `hoya::device` and `hoya::ring` just past its limits, for each device type where the limits differ, missing and garbled values, that a refused or failed call leaves no file, and the ports and netlists of each type |
| `netlist.test` | the netlist writer with each model and the MIM, and the reader of subcircuit ports |
| `leaf.test` | the committed leaves equal what `leaf/draw.tcl` draws, each finger and group leaf has the pitch and height that its primitive places it at, each group leaf is symmetric in height but for its gate head, which is contacted at the bottom only, each capacitor leaf has the pitch, MIM and gates that its primitive writes into the netlist, and each leaf is clean in Magic's full rules but the latch-up tap distance (LU.2) in a leaf with a transistor, which a lone finger cannot meet and which the sign-off DRC checks on every tile. `filler_unit` must meet LU.2 as well |
| `capacitors.test` | every parameter check of `hoya::mim` and `hoya::filler` just past its limits on both sides, the defaults, missing and garbled values and names, that a refused call leaves no file, the ports, their layers and netlists of both, the dummy border and the extent of TOP, and the ring check of a filler with VN as its ground |
| `capacitance.test` | the comparison of an extracted capacitance with a hand figure, on figures just inside and just past 10 % on both sides, missing, doubled and garbled ngspice output, missing, garbled and refused netlists, the measurement of an ideal 1 pF, and the cross-check of `mim_r3_c3` and `filler_c2_r2` that follows |
| `ringcheck.test` | the ring check on the layouts in `tests/cases/ringcheck/`, whose answers are known by construction (a closed ring, a gap of one grid step, pieces that meet only at a corner, a device abutting the ring from outside, a ring not tied to ground and one tied to another port too, two devices of which one is outside in both orders of the file, a bare tile inside a ringed block, missing and garbled files), and on a device tile built in the test, before and after its ring pieces are deleted in Magic. It also compares the check's flattening plane by plane with Magic's own `flatten` |
| `match.test` | every parameter check of `hoya::pair` and `hoya::mirror` just past its limits on both sides, missing and garbled values, that a refused call leaves no file, the ABBA order and the orientation of each group of the pair, the common-centroid order of every accepted fingers and ratio and of every mirror case (a palindrome with the right group counts and both centroids on the centre), and the ports and netlists of each type |
| `matchbench.test` | the `pair` bench on an ideal pair with a planted offset of either sign (read within 1 uV), an offset just inside and just past the 25 mV span on either side, and a dead side; the `mirror` bench on ideal 1:1 and 1:4 mirrors with planted errors of either sign, an output resistance that shows where DOUT is held, a wrong ratio and an input outside the supply; and both benches against their reference case files |
| `rf.test` | the `rf` bench on an ideal device of known gm and Cgg (fT within 2 %), a bias just inside and just past reach, a slope error just inside and just past 3 %, and the bench's case against the largest device case |

The cross-check runs `signoff extract signoff/tiles.toml mim_r3_c3 filler_c2_r2` on the tiles that `make suites` builds first, and measures each extracted netlist with one ngspice AC point at 1 MHz, with the kit's models at tt.
The first port is driven with 1 V of AC and the second is held at 0 V, so the current into the second port gives C = Im(I) / (2 pi f V) between the ports alone.
The hand figure of a MIM unit is the kit's ca (W + dw) (L + dw), with ca and dw read from the kit's nominal capacitor parameters, which is 162 fF of area and 5.4 fF of perimeter capacitance for the drawn 9 um square.
A filler unit adds the gate oxide capacitance per area of nfet_01v8_lvt (epsrox e0 / toxe of the model's bin, 8.32 fF/um2) times its 68 um2 of drawn gate, with VP held 1.8 V above VN.
The extracted figure must lie within 10 % of the hand figure.

| Case | Hand | Extracted | Difference |
|---|---|---|---|
| `mim_r3_c3` | 1507 fF | 1590 fF | +5.5 % |
| `filler_c2_r2` | 2934 fF | 2956 fF | +0.8 % |

The MIM array reads high by the wiring capacitance from the edges of its top plates to the metal3 around them.
In the filler, the kit's model leaves each gate about 5 % under the oxide figure, and the wiring between the plates adds about as much back.

## Design review

Every finding of a review of the plan has a row in `doc/design_review.rst`, with the failing case, its severity, the fix or the reason for none, the test or run that covers it, and its status.
