# alftiles

alftiles is a library of hand-drawn Magic leaf cells (tiles) on SKY130, a Magic Tcl tiler that assembles them, and one block built only from those tiles. The block, `alf_pfm`, is a pulse-frequency modulator for envelope-tracking transmitters. Its switching frequency falls from 550 to 400 MHz as a differential envelope rises, at 50% duty, from a 1.2 V supply.

## 1 Set-up and use

Two commands do all the work on a fresh machine, from the project root.

| Command     | What it does                                                                   |
|-------------|--------------------------------------------------------------------------------|
| `make`      | writes every netlist and layout from source and runs `signoff run signoff/pfm.toml` |
| `make check-layout` | writes the layouts and runs the layout check on every tile                |
| `make test` | writes the netlists and layouts, runs the layout check and the tests of the project's own code |

`.ci/run` installs what the machine lacks, runs `make test`, then runs sign-off whole and prints `signoff/pending`.

## 2 Sign-off

The project needs the `signoff` command on the PATH. It judges DRC, LVS, extraction and the specification table of `signoff/pfm.limits.toml`, which is a locked copy and is never edited here. The last line of its output is the verdict. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every open item stands in `signoff/pending` with its reason.

## 3 Tools

The tools and packages used are listed in the following table.

| Tool                     | Use                                         | Package                                         |
|--------------------------|---------------------------------------------|-------------------------------------------------|
| Magic 8.3                | drawing the tiles, extraction, own checks   | none served by Debian, the machine's copy is used |
| Netgen                   | LVS inside signoff                          | netgen-lvs                                      |
| ngspice                  | simulation inside signoff                   | ngspice                                         |
| KLayout                  | DRC inside signoff                          | klayout                                         |
| tclsh with tcllib        | netlist writer and tests                    | tcl, tcllib                                     |
| python3 with numpy       | line fits and Monte Carlo statistics        | python3, python3-numpy                          |
| SKY130 kit `sky130A`     | technology, rules and models                | none served, it must lie under `$PDK_ROOT`      |

## 4 Layout of the repository

The folders of the project are listed in the following table.

| Folder        | Contents                                                             |
|---------------|----------------------------------------------------------------------|
| `layout/`     | rule values, painting primitives, tile generators, default parameters |
| `netlists/`   | tile schematics with `{name}` placeholders                          |
| `scripts/`    | the netlist writer                                                   |
| `checks/`     | the layout check and the ring check                                  |
| `signoff/`    | sign-off configuration, locked specification table, pending list     |
| `tests/`      | test runner, tests, test cases in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/`        | the design review table                                              |

## 5 Tiles

The tiles drawn so far are listed in the following table. Their parameters come from `layout/defaults.tcl` until the sizing script writes them.

| Tile            | Devices                  | Pins                  | Contents                                                        |
|-----------------|--------------------------|-----------------------|-----------------------------------------------------------------|
| alf_ring_ptap   | none                     | B                     | closed p+ substrate tap ring, strapped in li and met1            |
| alf_ring_ntap   | none                     | B                     | closed n+ tap ring in n-well, strapped in li and met1            |
| alf_finger_n    | nfet_01v8_lvt            | D G S B               | NF fingers of W by L in one diffusion, one dummy at each end, in a substrate tap ring |
| alf_finger_p    | pfet_01v8_lvt            | D G S B               | the same in n-well, in an n-well tap ring                        |
| alf_pair_abba_n | nfet_01v8_lvt            | DA DB GA GB S B       | devices A and B of U units each in ABBA order, common source, end dummies, guard ring |
| alf_pair_abba_p | pfet_01v8_lvt            | DA DB GA GB S B       | the same in n-well                                              |
| alf_mirror_n    | nfet_01v8_lvt            | G D1 to D4 S B        | diode-connected reference leg and four output legs of the weights in LEGS, interdigitated about the centre, end dummies, guard ring |
| alf_mirror_p    | pfet_01v8_lvt            | G D1 to D3 S B        | the same in n-well with three output legs                       |
| alf_xpair_n     | nfet_01v8_lvt            | DA DB S B             | cross-coupled keeper pair, each gate on the other drain, U units each in ABBA order, end dummies, guard ring |
| alf_xpair_p     | pfet_01v8_lvt            | DA DB S B             | the same in n-well                                              |
| alf_follower_nvt | nfet_03v3_nvt           | S1 S2 S3 G1 G2 G3 D B | three matched source followers on a shared drain D, U units each, thick oxide, end dummies, thick-oxide substrate tap ring |
| alf_res_hpo     | res_high_po              | PLUS MINUS B          | N straight segments of W by L in series, W one of the kit widths 0.35 to 5.73 um, straps on li, a shorted dummy at each end, substrate tap ring |

Every transistor tile is one row drawn by `layout/tiles/row.tcl`. A unit is two fingers around one drain region, and neighbouring units share their source regions. The row is the mirror image of its left half, so every device has its centroid on the centre of the row. Drains rise on met1 to one met2 bus for each drain net, and sources fall on met1 to one source bus. A gate net takes a poly bus above the diffusion, and the second gate of the pair takes one below.

In the cross-coupled pair, device A has its gate on DB and device B has its gate on DA. The gate bus of A rises on met1 to the DB bus. The gate bus of B lies below the diffusion and rises on met2 to the DA bus, which is the lowest bus, because a drain strip of DB fills its column on met1.

The follower tile holds three gate nets, which two poly buses cannot carry. Each of its fingers therefore has its own poly contact above the diffusion and rises on met1 to a met2 bus for its gate. The shared regions carry the drain D, and the region between the two fingers of a unit is the source of that follower. The met1 of a finger gate runs halfway between two region strips, which needs a length of at least 0.49 um, and the model range of nfet_03v3_nvt already asks for 0.5 um. The tile is drawn in the thick-oxide layers of Magic, so the thick-oxide marker that Magic writes grows around every device and the tap ring, and none of its edges crosses a device.

The resistor tile draws its segments side by side, each a body of W by L between two contact heads of 2.16 um. Series straps on li join neighbouring heads, alternately at the top and at the bottom, and PLUS and MINUS are met1 pads beyond the first and last heads of the chain. Magic extracts each segment as the kit's fixed-width model, such as sky130_fd_pr__res_high_po_0p69, with l of L + 0.16 um, the span between its contact slots. The netlist has one line for each segment at that l, written by the generator because their count follows N.

The pair has 2U fingers in each device. A mirror leg of weight w has w units on each side of the centre, which is 4w fingers, so that two legs of odd weight can both be centred. The trim mirror needs a reference leg of B units and legs of 1, 2 and 4 units, and the default LEGS of alf_mirror_n is {11 1 2 4 11}.

The generators refuse a finger length under 0.35 um, a follower length outside 0.5 to 0.9 um, a resistor length under 0.5 um or a resistor width that is not one of the kit's widths, a segment count under 1, a finger width under 0.42 um, an odd finger count, an odd unit count in a pair or in the followers, a mirror with fewer than two legs or a weight that is not a whole number of 1 or more, a missing or non-numeric parameter, and a kit that is not installed. The dummies hold their gates on the body pin B and share the end source regions. The netlist writer refuses a netlist whose ports differ from the pins of its tile.

## 6 Layout check

`make check-layout` runs `checks/layout_check.tcl` in Magic on every tile, and `make test` runs it before the tests. The check flattens and extracts each tile and judges the three properties listed in the following table. It prints one line for each tile and property, and it exits non-zero when any line fails, naming the tile and the property. A missing, empty or garbled layout, or an extraction that it cannot read, is a failure.

| Property | Passes when                                                                                   |
|----------|-----------------------------------------------------------------------------------------------|
| centroid | every matched device has its gate-area centroid within one grid step of 5 nm of the tile's centroid, in x and in y |
| dummies  | every finger row and every row of resistor segments begins and ends in a dummy that is tied off |
| ring     | the tap is one piece that encloses all device diffusion and resistor bodies, or the tile's centre in a tile with no device |

The tile's centroid is the centre of the bounding box of all device diffusion, dummies included, because the buses and the ring need not be symmetric about the devices. A finger is a dummy when its gate lies on its body net, or on the one net of both its sides. The other fingers form matched devices, one for each gate net and pair of diffusion nets.

A resistor segment is a dummy when both its heads lie on one net. Segments that lie along one axis with overlapping lengths form one row, whose ends are the outermost segments across that axis. The segments of a series resistor are not matched devices within the tile, so the centroid line of a tile with resistors and no transistor passes and says so.

The fault `ring_guard_deleted` in `tests/faults/` removes the guard ring from the ABBA drawing that the pair and keeper tiles share. Signoff plants it in a copy, rebuilds the tiles and expects `make check-layout` to fail with a line about the guard ring.
