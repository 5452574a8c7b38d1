# alftiles

alftiles is a library of hand-drawn Magic leaf cells (tiles) on SKY130, a Magic Tcl tiler that assembles them, and one block built only from those tiles. The block, `alf_pfm`, is a pulse-frequency modulator for envelope-tracking transmitters. Its switching frequency falls from 550 to 400 MHz as a differential envelope rises, at 50% duty, from a 1.2 V supply.

## 1 Set-up and use

Two commands do all the work on a fresh machine, from the project root.

| Command     | What it does                                                                   |
|-------------|--------------------------------------------------------------------------------|
| `make`      | writes every netlist and layout from source and runs `signoff run signoff/pfm.toml` |
| `make sizing` | runs the sizing script, writes its table and prints the span, trim and control range report |
| `make characterise` | measures the device figures that the sizing script reads and rewrites `sizing/devices.tcl` |
| `make ring-study` | simulates the ring at fourteen conditions and rewrites `doc/ring_study.rst` and `doc/ring_study.csv` |
| `make control-study` | sweeps the control stage at fourteen conditions and rewrites `doc/control_study.rst` and `doc/control_study.csv` |
| `make reference-study` | runs the reference cell at fourteen conditions and rewrites `doc/reference.rst` |
| `make converter-study` | runs the SC converter and the reference on the running ring and rewrites `doc/converter.rst`, `doc/converter.csv` and `doc/converter_transfer.csv` |
| `make ota-study` | runs the input network, the OTA and the CMFB at fourteen conditions and rewrites `doc/ota.rst` and `doc/ota.csv` |
| `make check-layout` | writes the layouts and runs the layout check on every tile                |
| `make test` | writes the netlists and layouts, runs the layout check and the tests of the project's own code |

`make characterise` and the studies are not part of `make test`. Their outputs are committed, and the tests fail when the ring study no longer matches the sizing table.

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
| `layout/`     | rule values, painting primitives, tile generators                    |
| `netlists/`   | tile and cell schematics with `{name}` placeholders                  |
| `sizing/`     | device characterisation, its table, the sizing script and the bound check |
| `study/`      | the ring, control stage, converter, reference and OTA studies, the edge counter, the curve reader, the SC transfer measurement, the AC figure reader and the operating-point reader |
| `scripts/`    | the netlist writer and the ngspice runner                            |
| `checks/`     | the layout check and the ring check                                  |
| `signoff/`    | sign-off configuration, locked specification table, pending list     |
| `tests/`      | test runner, tests, test cases in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/`        | the design review table and the datasheet sections of the studies    |

## 5 Tiles

The tiles drawn so far are listed in the following table. Their parameters come from the table that `make sizing` writes. Tiles whose block is not sized yet keep the sizes they were first drawn with.

| Tile            | Devices                  | Pins                  | Contents                                                        |
|-----------------|--------------------------|-----------------------|-----------------------------------------------------------------|
| alf_ring_ptap   | none                     | B                     | closed p+ substrate tap ring, strapped in li and met1            |
| alf_ring_ntap   | none                     | B                     | closed n+ tap ring in n-well, strapped in li and met1            |
| alf_finger_n    | nfet_01v8_lvt            | D G S B               | NF fingers of W by L in one diffusion, one dummy at each end, in a substrate tap ring |
| alf_finger_p    | pfet_01v8_lvt            | D G S B               | the same in n-well, in an n-well tap ring                        |
| alf_pair_abba_n | nfet_01v8_lvt            | DA DB GA GB S B       | devices A and B of U units each in ABBA order, common source, end dummies, guard ring |
| alf_pair_abba_p | pfet_01v8_lvt            | DA DB GA GB S B       | the same in n-well                                              |
| alf_mirror_n    | nfet_01v8_lvt            | G D0 to D4 S B        | reference leg and four output legs of the weights in LEGS, each on its own drain pin, interdigitated about the centre, end dummies, guard ring |
| alf_mirror_p    | pfet_01v8_lvt            | G D1 to D3 S B        | the same in n-well with three output legs                       |
| alf_xpair_n     | nfet_01v8_lvt            | DA DB S B             | cross-coupled keeper pair, each gate on the other drain, U units each in ABBA order, end dummies, guard ring |
| alf_xpair_p     | pfet_01v8_lvt            | DA DB S B             | the same in n-well                                              |
| alf_follower_nvt | nfet_03v3_nvt           | S1 S2 S3 G1 G2 G3 D B | three matched source followers on a shared drain D, U units each, thick oxide, end dummies, thick-oxide substrate tap ring |
| alf_res_hpo     | res_high_po              | PLUS MINUS B          | N straight segments of W by L in series, W one of the kit widths 0.35 to 5.73 um, straps on li, a shorted dummy at each end, substrate tap ring |

Every transistor tile is one row drawn by `layout/tiles/row.tcl`. A unit is two fingers around one drain region, and neighbouring units share their source regions. The row is the mirror image of its left half, so every device has its centroid on the centre of the row. Drains rise on met1 to one met2 bus for each drain net, and sources fall on met1 to one source bus. A gate net takes a poly bus above the diffusion, and the second gate of the pair takes one below.

In the cross-coupled pair, device A has its gate on DB and device B has its gate on DA. The gate bus of A rises on met1 to the DB bus. The gate bus of B lies below the diffusion and rises on met2 to the DA bus, which is the lowest bus, because a drain strip of DB fills its column on met1.

The follower tile holds three gate nets, which two poly buses cannot carry. Each of its fingers therefore has its own poly contact above the diffusion and rises on met1 to a met2 bus for its gate. The shared regions carry the drain D, and the region between the two fingers of a unit is the source of that follower. The met1 of a finger gate runs halfway between two region strips, which needs a length of at least 0.49 um, and the model range of nfet_03v3_nvt already asks for 0.5 um. The tile is drawn in the thick-oxide layers of Magic, so the thick-oxide marker that Magic writes grows around every device and the tap ring, and none of its edges crosses a device.

The resistor tile draws its segments side by side, each a body of W by L between two contact heads of 2.16 um. Series straps on li join neighbouring heads, alternately at the top and at the bottom, and PLUS and MINUS are met1 pads beyond the first and last heads of the chain. Magic extracts each segment as the kit's fixed-width model, such as sky130_fd_pr__res_high_po_0p69, with l of L + 0.16 um, the span between its contact slots. The netlist has one line for each segment at that l, written by the generator because their count follows N.

The pair has 2U fingers in each device. A mirror leg of weight w has w units on each side of the centre, which is 4w fingers, so that two legs of odd weight can both be centred. The reference leg of a mirror is diode-connected unless DIODE is 0, when its drain is the pin D0, as in alf_mirror_n, where a cascode outside holds it. The trim mirror has a reference leg of B = 8 units, legs of 1, 2 and 4 units and an output leg of 8 units, so LEGS of alf_mirror_n is {8 1 2 4 8}. The resistor tile alf_res_hpo is sized from Rin, four segments of 15.7 um at W 0.69 um.

The generators refuse a finger length under 0.35 um, a follower length outside 0.5 to 0.9 um, a resistor length under 0.5 um or a resistor width that is not one of the kit's widths, a segment count under 1, a finger width under 0.42 um, an odd finger count, an odd unit count in a pair or in the followers, a mirror with fewer than two legs or a weight that is not a whole number of 1 or more, a missing or non-numeric parameter, and a kit that is not installed. The dummies hold their gates on the body pin B and share the end source regions. The netlist writer refuses a netlist whose ports differ from the pins of its tile.

The netlist writer gives every transistor line its drain and source areas and perimeters, ad, as, pd and ps, in um2 and um as the kit's models take them under their scale of 1u. Every region of a row is one contact wide with the contact-to-gate space on both sides, 0.28 um, and is shared by the two fingers beside it, so each finger of a device takes half a region on each side. A dummy also takes the whole end region of the row. A line of a tile's own netlist whose drain is its source and whose gate is its body is a dummy. The perimeter holds the gate edge, as Magic extracts it. A device of a composite cell, which no tile draws yet, takes an inner finger of the row tile of its model (alf_finger_n, alf_finger_p or alf_follower_nvt), and a comment under its `.subckt` line says so. A line with m also gets mult of the same value, because the kit's models take their mismatch from mult and ignore m. Netgen drops mult before it compares, so LVS is not changed by it. The writer refuses a transistor of any other model, a line that gives its own areas or its own mult, a line without a numeric width and a line that goes on in a continuation line.

## 6 Layout check

`make check-layout` runs `checks/layout_check.tcl` in Magic on every tile, and `make test` runs it before the tests. The check flattens and extracts each tile and judges the three properties listed in the following table. It prints one line for each tile and property, and it exits non-zero when any line fails, naming the tile and the property. A missing, empty or garbled layout, or an extraction that it cannot read, is a failure.

| Property | Passes when                                                                                   |
|----------|-----------------------------------------------------------------------------------------------|
| centroid | every matched device has its gate-area centroid within one grid step of 5 nm of the tile's centroid, in x and in y |
| dummies  | every finger row and every row of resistor segments begins and ends in a dummy that is tied off |
| ring     | the tap is one piece that encloses all device diffusion and resistor bodies, or the tile's centre in a tile with no device, and each of its four sides carries licon and mcon along its length |

The tile's centroid is the centre of the bounding box of all device diffusion, dummies included, because the buses and the ring need not be symmetric about the devices. A finger is a dummy when its gate lies on its body net, or on the one net of both its sides. The other fingers form matched devices, one for each gate net and pair of diffusion nets.

A resistor segment is a dummy when both its heads lie on one net. Segments that lie along one axis with overlapping lengths form one row, whose ends are the outermost segments across that axis. The segments of a series resistor are not matched devices within the tile, so the centroid line of a tile with resistors and no transistor passes and says so.

A side of the ring is the band of tap between the outer edge of the tap and the space that it encloses, corners included. A cut counts for a side when it overlaps the side's band, so the cut of a corner counts for both sides that meet there. The side fails where a stretch of its length without a cut is at least one cut and two spaces long, because the rules would fit another cut there. That is 0.51 um for licon (licon.1 and licon.2), 1.5 pitches, and 0.55 um for mcon (ct.1 and ct.2), 1.53 pitches. The failing line names the side, the layer, the length of the stretch and where it starts, and the passing line gives the longest stretch of each layer. On the built tiles, `make check-layout` gives at most 0.320 um of licon and 0.355 um of mcon.

The tap ring tiles alf_ring_ptap and alf_ring_ntap hold no device, so `make test` also runs `checks/ring_check.tcl` on them. It extracts the tile and expects one net B with port B, confirms that tap, li and met1 each close a loop, and judges the cuts along the sides by the same rule.

The faults in `tests/faults/` that the following table lists are planted by signoff in a copy. It rebuilds the tiles and expects `make check-layout` to fail with the line given.

| Fault                     | Patch                                                                     | Line           |
|---------------------------|---------------------------------------------------------------------------|----------------|
| ring_guard_deleted        | the ABBA drawing that the pair and keeper tiles share leaves out the guard ring | guard ring |
| ring_tap_columns_deleted  | the ring drawing leaves out the licon columns of the left and right sides | side has no licon |
| ring_mcon_rows_deleted    | the ring drawing leaves out the mcon rows of the top and bottom sides     | side has no mcon |

## 7 Sizing

The sizing script `sizing/sizing.tcl` holds one table of values, each with its unit. A value is a number or an expression of earlier values and of device figures. `make sizing` evaluates the table and writes it twice, as `build/sizing/params.spice` with one `.param` line for each value and as `build/sizing/params.tcl` with the arrays `sizing` and `tile`. The netlist writer fills the `{name}` placeholders of each netlist from these arrays, a tile's own parameters first. The tile generators read the `tile` array. A file whose content does not change is not rewritten, so an unchanged sizing does not redraw the tiles.

The device figures come from `make characterise`, which runs `sizing/characterise.tcl` and writes `sizing/devices.tcl`. It measures the figures listed in the following table.

| Device              | Figures                                                                      |
|---------------------|------------------------------------------------------------------------------|
| nfet_01v8_lvt, L 0.35 um | Vgs at 2.5 uA/um at tt, ss, -40 C, 1.08 V and ff, 85 C, 1.2 V; gm/Id, gate capacitance in saturation and fully on at tt; drain capacitance at tt; on-resistance of a switch at 0.3 V at tt, ss, -40 C, 1.08 V and ff, -40 C, 1.2 V |
| pfet_01v8_lvt, L 0.35 um | Vgs at 2.5 uA/um at the same three conditions; gm/Id, gate capacitance and drain capacitance at tt |
| nfet_03v3_nvt, L 0.5 um  | Vgs at 1.25 uA/um at the same three conditions; gm/Id and gate capacitance at tt |
| res_high_po_0p69    | sheet resistance at the seven corners, head resistance at tt                  |
| cap_mim_m3_1        | area and perimeter capacitance at the nominal, high and low corners          |

The drain capacitance of an off device is averaged over a swing of the whole supply and split in two figures per um of width. cjd is what the drain area and perimeter of an inner finger add, and cdo is what a device with no drain area already has, its gate-drain overlap and the junction along its gate edge, which the models take from W alone.

`make sizing` prints, at every condition, x, the trim code that brings the centre nearest to 475 MHz, the VRP of the reference study at that code, the centre frequency, both band edges, the coverage margin and the reach ratio, the top of the band against the ring's frequency at IMIN + IT at the condition's supply. A margin under 25 MHz is unmet. It then prints the mismatch budget, the sigma of fc at ss_hot 1.08 V from the reference study's samples of VRP and IF and the kit's matching constants of Rin and Cf, which is unmet past a third of the least coverage margin at ss, 1.08 V. It judges the band bound at every corner at 1.2 V and 1.08 V, prints the report of the bound check, and prints the loop gain at both band edges at every condition with its spread and crossover range.

The centre frequency is IF/(2 (Cf + Cp/2)(VRP - VRN)). It moves as 1/VRP with the VRP that the reference study measures at the condition and code, which holds the characterised sheet resistance of RR, and as Cf with the characterised MIM capacitance. The loop gain still takes the code and VRP of the formula, in which VRP moves as 1/RR and as (8 + code)/(8 + 3) with the trim code. Cp is the drain junction of the two switches on each plate of Cf, which the converter study measures as a gain of the transfer. The band bound is met when, at the best code, fc x (1 + x) is at most 0.97 x f(IMIN + IT) and f(IMIN) is at most 0.95 x fc x (1 - x).

The loop gain at a condition and band edge is dIS/dV x df/dIS x 2 (Cf + Cp/2)(VRP - VRN)/CI, with the corner's best code. dIS/dV comes from the control stage study, df/dIS from the ring study, and Cf and CI are MIM plates at the capacitor corner. The gain is printed as the crossover frequency of the loop, that product over 2 pi. The spread, the largest over the least crossover, is unmet above 2, and the largest crossover is unmet above a twelfth of the lowest band frequency at the best codes.

The bound check `sizing/bounds.tcl` reads `doc/ring_study.csv` and judges the control range [IMIN, IMIN + IT] against the bounds listed in the following table.

| Bound      | Conditions                          | Met when                                             |
|------------|-------------------------------------|------------------------------------------------------|
| start      | every corner at 1.2 V and 1.08 V     | IMIN is at least 1.3 times the start current          |
| reach_high | every corner at 1.08 V               | f(IMIN + IT) is at least 700 MHz                      |
| reach_low  | every corner at 1.2 V and 1.08 V     | f(IMIN) is at most 340 MHz                            |
| settle     | ss, -40 C, 1.08 V and ff, -40 C, 1.2 V | the converter study's settle error at IMIN + IT is at most 0.1% either way |

The reach limit of 700 MHz is 10% above the 633 MHz of the specification, so that the wiring that the layout adds beyond the study's estimate still leaves the reach row met. It also prints df/dIS at 400 and 550 MHz at every condition and the spread between the largest and the smallest. An unmet bound is printed as unmet with its measured figure and does not stop the build. It must be named in the sizing row of `signoff/pending`, which a test confirms. A missing or garbled study, a missing condition or a curve that never starts where a figure is asked is an error or an unmet bound, never a pass.

## 8 Ring

The ring cell `alf_ring` in `netlists/alf_ring.spice` is drawn on schematic from kit devices and the keeper tile. Its ports are listed in the following table.

| Port          | Direction | Description                                                        |
|---------------|-----------|--------------------------------------------------------------------|
| S             | input     | control current node, the gate of the PMOS bias diode and the drain of its lower device, which is also VGP |
| VGN           | output    | gate of the NMOS bias diode and of the NMOS starve devices          |
| R1A to R3B    | output    | the two halves of the outputs of the three stages                   |
| P1, P2        | output    | non-overlapping clock phases for the SC switches                    |
| VDD, VSS      | supply    | supply and ground, also the bodies                                  |

Each of the three stages has two lvt inverters on a starved source pair, one NMOS and one PMOS starve device, and an NMOS cross-coupled keeper pair, the tile alf_xpair_n, with its sources on the starved NMOS node. A PMOS copy of the bias diode feeds the NMOS bias diode, so rise and fall run from one current. Every starve device has four times the fingers of its bias diode, so each stage carries four times IS and the control stage steers a quarter of a stage's current.

The PMOS bias diode and its copy are each two devices in series with all four gates on S, an upper device at VDD and a lower device of twice its fingers in its own well. The lower devices hold the drains of the two upper devices at one voltage, so the copy gives the NMOS diode IS although VGN lies up to 0.6 V from S over the corners. A plain copy at L = 0.35 um gave the NMOS diode from 0.8 to 5 times IS, most at ff, 85 C and low IS, where it raised the ring's floor.

The keepers are the tile alf_xpair_n at its smallest size, two units of 0.42 by 0.35 um a side, which is also the smallest keeper that the ABBA tile can draw. The ring study runs it beside longer and wider candidates against the start and floor bounds together.

The clock phases come from the third stage. An input inverter on each half and a weak latch across the two make both switch at the differential crossing. Two NAND gates in a latch make the phases, so they are never high together, and the latch feedback is taken before the three-inverter driver chains so that the load on the phases does not slow it. The driver chains have three times as much PMOS as NMOS width, so that a high pulse keeps its width along the chain at ss, 85 C, 1.08 V.

The ring study, `make ring-study`, runs `study/ring_study.tcl`. It reads the corners from the specification table, runs one transient per point from a VDD ramp with no initial condition, with one ngspice thread per run and one run folder per point under `build/ring_study/`, and counts edges with `study/edges.tcl`. A point with fewer than four rising edges in the last 50 ns is recorded as not started. Every transistor line carries its junction areas, and each of the six stage outputs carries a bench capacitor of 12 fF for the wiring of the layout, the wiring that signoff's extraction of the tiles at their drawn sizes gives the five tile nets that one stage output joins. The capacitor stays until the extraction of the ring gives the figure. The power-up is symmetric, because both halves start from the same state. At the current that gives 550 MHz and at IMIN, at every condition, a further run averages the currents of the bias branches and the PMOS starve devices, the whole supply current of the cell and the current of the NMOS bias diode, which gives the copy's error. Each keeper candidate of the study's list runs its own grids for its start current at ss, -40 C, 1.08 V, its floor at ff, 85 C, 1.2 V at 1.3 times that current, the current that reaches 700 MHz at ss, -40 C and ss, 85 C at 1.08 V, and the cell's current at 550 MHz at tt. The study writes `doc/ring_study.csv` and the datasheet section `doc/ring_study.rst`, which holds the sizes it ran with, the start currents, the currents and slopes at both band edges, the df/dIS spread, the ring current and the copy's error at 550 MHz and at IMIN, the keeper candidates, the frequency tables, the bound report and the cost per simulated ns.

## 9 Control stage

The control stage `alf_control` in `netlists/alf_control.spice` turns the OTA outputs into the ring current. Its ports are listed in the following table.

| Port      | Direction | Description                                                        |
|-----------|-----------|--------------------------------------------------------------------|
| VOP, VON  | input     | OTA outputs, common mode 0.70 to 0.85 V over the corners in the OTA study; IS rises as VOP rises above VON |
| S         | output    | sinks IS from the ring's PMOS bias diode                           |
| IB        | input     | bias current of 10 uA flowing into the cell                        |
| VDD, VSS  | supply    | supply and ground, also the bodies                                  |

An NMOS pair of 8 fingers of 8/0.5 um a side shares a tail of IT = 70 uA. One drain sinks from S and the other returns its share to VDD. A floor device beside the pair sinks IMIN = 4.5 uA from S, so IS stays within [IMIN, IMIN + IT] whatever the OTA does. The tail and the floor are copies of the bias current in devices of L = 1 um. The pair's gain rises with the current it sinks. IMIN is 1.64 times the ring's highest start current, 2.75 uA at ss_cold and 1.08 V in the ring study, against the bound of 1.3 times. IT brings the slowest 1.08 V corner over the reach limit of 700 MHz at IMIN + IT, 728.2 MHz at ss_hot and 1.08 V in `make sizing`. The control stage study gives a top end up to 6% short of IMIN + IT, which the sizing report does not take.

The control stage study, `make control-study`, runs `study/control_study.tcl`. At every corner at 1.2 V and 1.08 V it sweeps Vod = VOP - VON from -0.6 to 0.6 V in 2 mV steps about the OTA's output common mode at the same condition, read from `doc/ota.csv`, with a copy of the ring's bias diode, upper and lower device, as the load. At the ring currents that give 400 and 550 MHz in the ring study it takes the gain dIS/dV by a central difference over 10 mV either side, against the swing of one output, which is half of Vod. It also records IS at both ends of the sweep and the tail device's room over its saturation voltage, least over the sweep and at the top end. It writes `doc/control_study.csv` and the datasheet section `doc/control_study.rst`, which the sizing script reads for the loop gain and which also holds the loop gain report of the sizing script. A test compares the gain at tt, 1.2 V and 400 MHz with 2 gmA gmB/(gmA + gmB) from the operating point of the pair.

## 10 SC converter

The SC converter `alf_sc` in `netlists/alf_sc.spice` draws a current in proportion to the ring frequency from the summing nodes. Its ports are listed in the following table.

| Port      | Direction | Description                                                        |
|-----------|-----------|--------------------------------------------------------------------|
| XA, XB    | inout     | summing nodes near 0.3 V; each transfer puts charge into XA and takes it from XB |
| VRP, VRN  | input     | reference; VRN is VSS in the block                                  |
| P1, P2    | input     | non-overlapping clock phases of the ring cell                       |
| VSS       | ground    | body of the switches                                                |

Two MIM capacitors Cf, square plates of cap_mim_m3_1, work in ping-pong. While P1 is high one charges between VRP and VRN and the other, charged in the half period before, moves its charge into XA and out of XB, and P2 swaps them. Each capacitor has four NMOS lvt switches of 14/0.35 um, two on each phase. Every node that a switch touches lies at or below about 0.4 V.

The converter study, `make converter-study`, runs `study/converter_study.tcl`. It clocks the converter from the ring cell, driven by a bench current into S, with the reference cell `alf_reference` giving VRP and XA and XB held at 0.3 V by bench sources. It measures the SC current against 2 f Cf (VRP - VRN) at 400 and 550 MHz at tt, the drop of VRP between the ring stopped and the ring running at the top of the control range, the charge per transfer at IMIN + IT against a slow clock at IMIN at ss, -40 C, 1.08 V and ff, -40 C, 1.2 V, the charge per transfer across the control range at ff, -40 C, 1.2 V, and the supply current of the ring, the control stage and the reference at the 550 MHz current at tt and ss, 85 C, 1.08 V. Its supply table adds the OTA, the CMFB and the input network from the OTA study and hand lines for the buffer and the bias mirrors, which are not drawn yet, and compares the total with the target of 1.2 mA on schematic. The buffer line is C x VDD x f of the rated load of 2 x 50 fF and of a chain of two stages and an output pair with a taper of 4, and the bias-mirror line is the one master leg that carries IBIAS from VDD. It writes `doc/converter.csv`, whose settle errors the bound check reads, `doc/converter_transfer.csv` and the datasheet section `doc/converter.rst`.

The measurement `study/transfer.tcl` reads the bench's waveform of v(p1), i(vxa), i(vxb) and v(vrp). It finds the rising edges of P1 through half the supply and averages over the span from the first to the last of them, so only whole periods count, by the trapezoid rule with both ends interpolated. It gives the frequency, the per-side differential current (i_A - i_B)/2, the common-mode current (i_A + i_B)/2 and the average VRP. A record with fewer than 8 whole periods, a P1 that never switches, or a record that is cut, garbled or missing is an error that names the file and the line. The checks that it makes are listed in the following table.

| Check       | Compares                                                                          | Fails when                     |
|-------------|-----------------------------------------------------------------------------------|--------------------------------|
| SC current  | the differential current against 2 f Cf (VRP - VRN), as a ratio                  | the ratio is off by more than 2% |
| settle      | the charge per transfer over VRP - VRN at the top of the control range against a slow-clock run at the same corner | the settle error 1 - top/slow exceeds 0.1% either way |

Over several results the worst is the one with the largest absolute error, and a tie goes to the first key in sorted order, so the pick does not depend on the order of the input.

## 11 Reference

The reference cell `alf_reference` in `netlists/alf_reference.spice` makes VRP = IR x RR for the SC converter, with VRN on VSS. Its ports are listed in the following table.

| Port      | Direction | Description                                                        |
|-----------|-----------|--------------------------------------------------------------------|
| IREF      | input     | trim input current of 10 uA, into the bias resistor above the trim mirror's gate |
| T0 to T2  | input     | static trim bits of the legs of 1, 2 and 4 units; high switches a leg into the diode |
| VRP       | output    | reference voltage IR x RR over VSS                                  |
| VDD, VSS  | supply    | supply and ground; VSS is also VRN                                  |

IREF crosses a bias resistor of three Rin segments into the gate of the trim mirror tile alf_mirror_n, whose legs of 1, 2 and 4 units are switched into the diode by the trim bits, so IR = IBIAS x 8/(8 + code) and a higher code raises the frequency. Every leg stands under a cascode of one finger a unit with its gate on IREF, so all lower devices share one drain voltage. The output cascode sinks IR from the diode of a PMOS mirror whose devices are each a lower device under a cascode on the same gate. Six of its eight copy fingers feed RR, the resistor tile alf_res_hpo, and two feed a replica device standing on RR's top, so RR carries IR. Sixteen fingers feed a flipped voltage follower whose output device has the replica's density, so its gate-source voltage cancels the replica's, and a load source on the PMOS gate and a shunt device carry the converter's current. A start-up kick pulls the trim mirror's gate up until a copy of the PMOS mirror conducts. A MIM capacitor of 2 pF, four plates, holds VRP while the converter takes the charge of one transfer. The sizes are the `reference_` rows of the sizing table.

The reference study, `make reference-study`, runs `study/reference_study.tcl`. It runs one DC run of the reference at each of the fourteen conditions, which holds every code with and without a 16 uA load on VRP and, at ss_cold 1.08 V, the operating point of every transistor, one DC run of the input network's IF at each condition, sixteen fixed-seed mismatch runs of each at tt 1.2 V and ss_hot 1.08 V, four power-up transients and six transients under a switched 47 fF load at 700 MHz. Each corner runs with its resistor and capacitor corner swapped into the kit section of its transistors, and a mismatch run takes the kit's mismatch section of the corner's process. It writes the datasheet section `doc/reference.rst`, the trim table `doc/reference.csv` and the mismatch samples `doc/reference_mismatch.csv`, which the sizing report reads. The checks of `study/trim.tcl` judge IR and the replica current against the formula within 2% at every code and condition, the range IR(0)/IR(7) against 15/8 within 2% at ss_hot and ff_cold, the move of VRP under the load against 5% at every code and condition, and the overshoot of the transients against 10% of their dip. The study also judges the supply current at tt, 1.2 V and code 3 against 60 uA, the sigma of VRP against 2% and the sigma of IF against 1%, each over the sixteen seeds that `study/mismatch.tcl` reads, and compares the sigma of VRP with a hand figure from the kit's matching constants. A missing or garbled table, a failed or missing sample, and a power-up record that ends outside its band are errors, and the worst code or condition is picked the same in either order of the rows.

## 12 OTA, CMFB and input network

The input network `alf_input`, the OTA `alf_ota` and its common-mode feedback `alf_cmfb` hold the summing nodes and integrate the difference of the envelope and SC currents. Their ports are listed in the following table.

| Cell      | Port          | Direction | Description                                                        |
|-----------|---------------|-----------|--------------------------------------------------------------------|
| alf_input | ENVP, ENVN    | input     | envelope, common mode 0.45 V, ENVP - ENVN from -0.2 to +0.2 V       |
| alf_input | XA, XB        | output    | summing nodes near 0.3 V                                            |
| alf_ota   | XA, XB        | input     | gates of the PMOS input pair                                        |
| alf_ota   | VOP, VON      | output    | OTA outputs; VOP falls as XA rises                                  |
| alf_ota   | VCMFB         | input     | gate line of the CMFB's half of the folding sinks                  |
| alf_cmfb  | VOP, VON      | input     | sensed outputs                                                      |
| alf_cmfb  | VCMFB         | output    | error amplifier output to the OTA                                   |
| alf_cmfb  | VCMSENSE, VCMREF | output | sensed common mode and shifted reference, labelled for the benches |
| all three | IB            | input     | bias current of 10 uA into the cell                                 |
| all three | VDD, VSS      | supply    | supply and ground                                                   |

In `alf_input` each envelope input drives one Rin tile alf_res_hpo into its summing node. Matched NMOS sinks ICM pull both nodes down to about 0.3 V together with the SC converter's common-mode current, and IF leaves XA through an NMOS copy and enters XB through a PMOS mirror. Nothing in the network depends on the OTA.

`alf_ota` is a folded cascode. The PMOS input pair, the tile alf_pair_abba_p with its n-well on its common source, runs at low density from a PMOS tail. Its drains fold into NMOS sinks and NMOS cascodes, and long PMOS loads on the tail's bias set the output current. Half of each folding sink is a fixed copy of IB and half is driven by the CMFB through VCMFB, because a diode-loaded error pair cannot move the small load current far enough between corners (Design review, section 5). In the block CI runs from each summing node to its output in series with one segment of the Rin tile, which moves the right-half-plane zero gm/(2 pi CI) of the Miller integrator into the left half plane.

In `alf_cmfb` two native followers of the tile alf_follower_nvt sense VOP and VON, and two Rin tiles, each bridged by 200 fF, average their sources into VCMSENSE. The third follower shifts VCMIN into VCMREF. VCMIN is the gate-source voltage of one finger of the control pair device stacked on a drop across a Rin tile, so the outputs follow the control pair's threshold over the corners. The error pair alf_pair_abba_n compares VCMSENSE with VCMREF, and a PMOS mirror of its VCMSENSE side feeds the NMOS diode VCMFB. The sizes are the `input_`, `ota_`, `cmfb_` and `follower_` rows of the sizing table.

The OTA study, `make ota-study`, runs `study/ota_study.tcl`. It runs the three cells together at the fourteen conditions, with the control stage as the OTA's load and a stand-in for the SC converter that closes the differential loop at DC only. The gain bench takes the DC gain and unity-gain frequency of (VOP - VON)/(XA - XB) with CI alone from each output to ground. The CMFB bench places CI and its series resistor as in the block, measures the integrator's phase against 1/(s CI) at 12 and 25 MHz, measures the CMFB loop gain by Middlebrook's method at VCMFB and sweeps the envelope difference for the common-mode error. A bare bench measures the integrator with CI alone. The study writes `doc/ota.csv` and the datasheet section `doc/ota.rst`, which also holds the least room of any transistor of the three cells and the control stage at every condition, and every transistor's operating point at ss, -40 C, 1.08 V and ff, 85 C, 1.2 V. The control stage and converter studies take the OTA's output common mode of each condition, and the converter study the cells' supply current, from `doc/ota.csv`.

The readers `study/ac.tcl` and `study/op.tcl` take the figures from ngspice's output. A curve that never falls through 0 dB, a loop that starts as positive feedback, a missing, cut or garbled record, and a device parameter that is missing, repeated or not a number are errors. The tests compare the DC gain at tt with gm over the output conductance from the operating point of the same run, the unity-gain frequency with gm/(2 pi CI), the bare integrator's lag with its zero gm/(2 pi CI), and the probe with a loop known by hand, and they swap VCMSENSE and VCMREF in a copy of the CMFB, which must leave a common-mode error over 100 mV.
