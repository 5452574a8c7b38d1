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

Every device tile is one row drawn by `layout/tiles/row.tcl`. A unit is two fingers around one drain region, and neighbouring units share their source regions. The row is the mirror image of its left half, so every device has its centroid on the centre of the row. Drains rise on met1 to one met2 bus for each drain net, and sources fall on met1 to one source bus. A gate net takes a poly bus above the diffusion, and the second gate of the pair takes one below.

The pair has 2U fingers in each device. A mirror leg of weight w has w units on each side of the centre, which is 4w fingers, so that two legs of odd weight can both be centred. The trim mirror needs a reference leg of B units and legs of 1, 2 and 4 units, and the default LEGS of alf_mirror_n is {11 1 2 4 11}.

The generators refuse a finger length under 0.35 um, a finger width under 0.42 um, an odd finger count, an odd unit count in the pair, a mirror with fewer than two legs or a weight that is not a whole number of 1 or more, a missing or non-numeric parameter, and a kit that is not installed. The dummies hold their gates on the body pin B and share the end source regions. The netlist writer refuses a netlist whose ports differ from the pins of its tile.

## 6 Layout check

`make check-layout` runs `checks/layout_check.tcl` in Magic on every tile, and `make test` runs it before the tests. The check flattens and extracts each tile and judges the three properties listed in the following table. It prints one line for each tile and property, and it exits non-zero when any line fails, naming the tile and the property. A missing, empty or garbled layout, or an extraction that it cannot read, is a failure.

| Property | Passes when                                                                                   |
|----------|-----------------------------------------------------------------------------------------------|
| centroid | every matched device has its gate-area centroid within one grid step of 5 nm of the tile's centroid, in x and in y |
| dummies  | every finger row begins and ends in a dummy whose gate is tied off                            |
| ring     | the tap is one piece that encloses all device diffusion, or the tile's centre in a tile with no device |

The tile's centroid is the centre of the bounding box of all device diffusion, dummies included, because the buses and the ring need not be symmetric about the devices. A finger is a dummy when its gate lies on its body net, or on the one net of both its sides. The other fingers form matched devices, one for each gate net and pair of diffusion nets.

The fault `ring_guard_deleted` in `tests/faults/` removes the guard ring from the pair generator. Signoff plants it in a copy, rebuilds the tiles and expects `make check-layout` to fail with a line about the guard ring.
