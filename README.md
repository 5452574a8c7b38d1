# alftiles

alftiles is a library of hand-drawn Magic leaf cells (tiles) on SKY130, a Magic Tcl tiler that assembles them, and one block built only from those tiles. The block, `alf_pfm`, is a pulse-frequency modulator for envelope-tracking transmitters. Its switching frequency falls from 550 to 400 MHz as a differential envelope rises, at 50% duty, from a 1.2 V supply.

## 1 Set-up and use

Two commands do all the work on a fresh machine, from the project root.

| Command     | What it does                                                                   |
|-------------|--------------------------------------------------------------------------------|
| `make`      | writes every netlist and layout from source and runs `signoff run signoff/pfm.toml` |
| `make test` | writes the netlists and layouts and runs the tests of the project's own code    |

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
| `checks/`     | the project's own layout checks                                      |
| `signoff/`    | sign-off configuration, locked specification table, pending list     |
| `tests/`      | test runner, tests, and test cases in `tests/cases/`                 |
| `doc/`        | the design review table                                              |

## 5 Tiles

The tiles drawn so far are listed in the following table. Their parameters come from `layout/defaults.tcl` until the sizing script writes them.

| Tile            | Devices                  | Pins        | Contents                                                        |
|-----------------|--------------------------|-------------|-----------------------------------------------------------------|
| alf_ring_ptap   | none                     | B           | closed p+ substrate tap ring, strapped in li and met1            |
| alf_ring_ntap   | none                     | B           | closed n+ tap ring in n-well, strapped in li and met1            |
| alf_finger_n    | nfet_01v8_lvt            | D G S B     | NF fingers of W by L in one diffusion, one dummy at each end, in a substrate tap ring |
| alf_finger_p    | pfet_01v8_lvt            | D G S B     | the same in n-well, in an n-well tap ring                        |

The generators refuse a finger length under 0.35 um, a finger width under 0.42 um, an odd finger count, a missing or non-numeric parameter, and a kit that is not installed. The dummies hold their gates on the body pin B and share the end source regions.
