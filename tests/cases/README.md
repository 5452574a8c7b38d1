# Check cases

The layouts in this folder are the cases of the project's own layout checks. Each is a tile drawn by its generator with a defect cut into it, a broken file, or a small layout written by hand.

## 1 Ring check cases

The ring check cases are written by `make_cases.tcl`, run by Magic from the project root as its first lines say. Every ring has an inner box of 2 um unless the table gives another. Two cases are drawn by `ring::draw` with one command taken out of its body, as the deletion of that line from `layout/tiles/ring.tcl` would leave it. `ring_deletions.tcl` takes the command out and names the two patterns. The cases are listed in the following table.

| Case                          | Defect                                                       | Expected result     |
|-------------------------------|--------------------------------------------------------------|---------------------|
| ring_gap_ptap.mag             | gap of one grid step across tap, li and met1 of one side     | fails, tap open     |
| ring_split_ntap.mag           | two such gaps, two pieces joined only by the n-well          | fails, tap open     |
| ring_gap_met1_ptap.mag        | gap of one grid step in met1 only                            | fails, met1 open    |
| ring_bare_columns_ptap.mag    | licon columns of the left and right sides not drawn          | fails contacts, left and right side licon |
| ring_bare_mcon_rows_ptap.mag  | mcon rows of the top and bottom sides not drawn              | fails contacts, bottom and top side mcon |
| ring_missing_licon_ntap.mag   | the licon nearest the middle of the bottom side erased, tap and li painted over its place | fails contacts, bottom side licon, 0.510 um |
| ring_missing_mcon_ptap.mag    | the mcon nearest the middle of the right side erased, li and met1 painted over its place | fails contacts, right side mcon, 0.550 um |
| ring_least_ptap.mag           | none, inner box of 0.27 um, the tap-to-diffusion space, too short for a column of cuts | passes |
| garbled.mag                   | a rectangle with a word for a coordinate                     | fails               |
| empty.mag                     | no content                                                   | fails               |

## 2 Layout check cases

The layout check cases are written by `make_layout_cases.tcl`, run by Magic from the project root in the same way. The pair cases start from `alf_pair_abba_n`, whose devices GA/DA and GB/DB have four fingers each. Moving one finger of a device by 4 grid steps moves its centroid by one step of 5 nm. The finger cases start from `alf_finger_n`. The cases are listed in the following table.

| Case                       | Defect                                                     | Expected result                   |
|----------------------------|------------------------------------------------------------|-----------------------------------|
| pair_limit.mag             | one GA gate moved 20 nm along the row                      | passes, GA/DA at 5 nm             |
| pair_over.mag              | one GA gate moved 40 nm                                    | fails centroid, GA/DA at 10 nm    |
| pair_order_ab.mag          | one GA gate moved 40 nm and one GB gate 20 nm              | fails centroid, GA/DA at 10 nm    |
| pair_order_ba.mag          | one GA gate moved 20 nm and one GB gate 40 nm              | fails centroid, GB/DB at 10 nm    |
| follower_over.mag          | first F1 gate of alf_follower_nvt moved 40 nm              | fails centroid, G1/S1 at 10 nm    |
| res_untied_dummy.mag       | li from the lower head of the left dummy segment of alf_res_hpo to the ring cut | fails dummies, left end active |
| finger_no_right_dummy.mag  | right dummy gate filled with diffusion                     | fails dummies, right end active   |
| finger_no_left_dummy.mag   | left dummy gate filled with diffusion                      | fails dummies, left end active    |
| finger_untied_dummy.mag    | poly contact of the left dummy tie-off erased              | fails dummies and centroid        |
| finger_ring_gap.mag        | gap of one grid step across the tap of the bottom side     | fails ring, guard ring open       |
| finger_bare_columns.mag    | ring drawn without the licon columns of its left and right sides, as in `ring_bare_columns_ptap.mag` | fails ring, left and right side licon |

The layout check also reads `empty.mag`, `garbled.mag` and a file that does not exist, and fails each of them.

The hand case `hand_pair.mag` with its extraction `hand_pair.ext` is written by hand and read by the check's Tcl procedures without Magic. It holds two devices with fingers of unequal width, and the test that reads it works their centroids in its comments. Its tap ring is closed and has no cuts, so its ring property fails on the top and bottom sides of 0.87 um and not on the sides of 0.40 um. The folder's `.gitignore` keeps `hand_pair.ext`, which the project's ignore list would otherwise leave out with the built extractions.

## 3 Simulation output cases

The figure reader of the tests reads the lines that ngspice prints as `name = number`, for the follower drop and the resistance of `alf_res_hpo`. Its cases are written by hand and listed in the following table.

| Case                 | Defect                                   | Expected result                 |
|----------------------|------------------------------------------|---------------------------------|
| ngspice_missing.txt  | vgs3 is not printed                      | fails, names vgs3               |
| ngspice_garbled.txt  | vgs2 has a letter after its number       | fails, names vgs2 and its value |

## 4 Ring study cases

The ring study cases are written by `make_study_cases.tcl`, run by tclsh from the project root as its first lines say. Each started point runs at f = 12 x (I - I0) MHz, with I0 from 2 to 8 uA per condition, on currents of 10 to 80 uA. The slope cases replace two conditions with the quadratics f = 6 I + I²/10 and f = 160 + 5 I + I²/40. The cases are listed in the following table.

| Case                          | Defect                                                    | Expected result                                     |
|-------------------------------|-----------------------------------------------------------|-----------------------------------------------------|
| study_limits.csv              | none, ss_cold 1.08 starts at 20 uA and the others at 10 uA | passes all 37 bounds at IMIN 30 uA and IT 40 uA, fails one bound just past each limit |
| study_no_start.csv            | ss_cold 1.08 never starts                                 | fails start, reach_high and reach_low at ss_cold 1.08 with no start |
| study_slopes_ab.csv           | steep quadratic at tt 1.2 and shallow one at ss_hot 1.08  | spread 16/7, largest at tt 1.2 and 550 MHz, smallest at ss_hot 1.08 and 400 MHz |
| study_slopes_ba.csv           | rows of study_slopes_ab.csv in reverse order              | same spread and picks as study_slopes_ab.csv        |
| study_slopes_swap.csv         | steep and shallow curves exchanged                        | same spread, largest at ss_hot 1.08, smallest at tt 1.2 |
| study_missing_column.csv      | started column left out                                   | fails, names the column started on line 1           |
| study_bad_frequency.csv       | 408 MHz typed as 4o8 on line 17                           | fails, names line 17 and 4o8                        |
| study_missing_condition.csv   | rows of ff_hot 1.08 left out                              | fails, names ff_hot 1.08                            |
| study_empty.csv               | no content                                                | fails, the file is empty                            |

The tests also read a study file that does not exist, and fail it.

## 5 Ring waveform cases

The waveform cases are recorded from the ring study's own deck at tt, 1.2 V by `make_wave_cases.tcl`, run by tclsh from the project root after `make sizing` and `make netlists`. Each holds the columns that the study writes, time and value for the differential output of the first stage and for the two clock phases. They are listed in the following table.

| Case                          | Record                                                    | Expected result                                     |
|-------------------------------|-----------------------------------------------------------|-----------------------------------------------------|
| study_wave_stopped.txt        | 1 uA, every fifth sample, the ring does not run            | no start                                            |
| study_wave_three_edges.txt    | 40 uA, cut just after the third rising edge               | no start                                            |
| study_wave_running.txt        | 40 uA, cut just after the sixth rising edge               | a frequency within 0.5% of study_wave_running.ref, and a frequency from its first four edges |
| study_wave_running.ref        | ngspice's own measure of ten periods of the same run      | the reference frequency                             |
| study_wave_garbled.txt        | study_wave_running.txt with the exponents of line 11 spoiled | fails, names line 11                             |
| study_wave_under.txt          | 40 uA, cut one sample before the fourth rising edge is complete | no start, three rising edges                  |
| study_wave_over.txt           | 40 uA, cut at the sample that completes the fourth rising edge | started, a positive frequency from four edges  |
| study_wave_cut.txt            | study_wave_over.txt with its last number cut to five characters and no final newline | fails, names line 326 as cut |

The under, over and cut records were made with a later ring than the others, which are kept as they were recorded. A new run of the generator rewrites every record, so only the files of a new case are taken from it.


## 6 SC converter bench cases

The SC converter bench cases are recorded with ngspice from decks of ideal sources by `make_transfer_cases.tcl`, run by tclsh from the project root as its first lines say. Each record carries a three-line header and the columns time and value of v(p1), i(vxa), i(vxb) and v(vrp).

In each deck P1 is a 1.2 V clock that first rises 0.3 periods into the record, which stops after 10.75 periods. On each phase edge current pulses flow into XA and out of XB, where VXA and VXB hold both nodes at 0.3 V, and VRP dips by 4 mV with each pulse. The per-side differential current is 2 f C VRP, and the record ends inside a pulse, so only whole periods give the hand figures. The tests take Cf as 50 fF and the supply as 1.2 V. The cases are listed in the following table.

| Case                              | Record                                                      | Expected result                                     |
|-----------------------------------|-------------------------------------------------------------|-----------------------------------------------------|
| transfer_sc_low_inside.txt        | 500 MHz, 12.2625 uA, 0.1 uA common mode, VRP 0.25 V          | passes, ratio 0.981                                 |
| transfer_sc_low_past.txt          | 500 MHz, 12.2375 uA                                          | fails, ratio 0.979                                  |
| transfer_sc_high_inside.txt       | 500 MHz, 12.7375 uA                                          | passes, ratio 1.019                                 |
| transfer_sc_high_past.txt         | 500 MHz, 12.7625 uA                                          | fails, ratio 1.021                                  |
| transfer_sc_400.txt               | 400 MHz, 9.85 uA                                             | ratio 0.985, the worst of the pair in either order  |
| transfer_sc_800.txt               | 800 MHz, 20.2 uA, -0.2 uA common mode                        | ratio 1.010                                         |
| transfer_settle_slow.txt          | 100 MHz, 50 fF per transfer, 2.5 uA                          | the slow-clock reference                            |
| transfer_settle_low_inside.txt    | 800 MHz, 49.955 fF at VRP 0.248 V                            | passes, settle error 0.09%                          |
| transfer_settle_low_past.txt      | 800 MHz, 49.945 fF                                           | fails, settle error 0.11%                           |
| transfer_settle_high_inside.txt   | 800 MHz, 50.045 fF                                           | passes, settle error -0.09%                         |
| transfer_settle_high_past.txt     | 800 MHz, 50.055 fF                                           | fails, settle error -0.11%                          |
| transfer_eight_periods.txt        | transfer_sc_low_inside.txt up to 8.8 periods                | passes, 8 periods, the same averages                |
| transfer_seven_periods.txt        | transfer_sc_low_inside.txt up to 7.8 periods                | fails, 7 whole periods, fewer than 8                |
| transfer_cut_line.txt             | cut after the fifth field of line 61                        | fails, names line 61                                |
| transfer_cut_number.txt           | cut inside the last number of line 61, which still parses   | fails, names line 61                                |
| transfer_garbled.txt              | the i(vxa) exponent of line 40 spoiled                       | fails, names line 40 and its value                  |
| transfer_p1_stuck.txt             | P1 held at 1.2 V                                             | fails, P1 never switches                            |

The tests also read a record that does not exist, an empty record and a record with a comment between rows, and fail each of them. They pick the worst in both input orders from the two settle errors of 0.09% and -0.11%, and from two equal errors, where the first key in sorted order is kept.

## 7 Reference table cases

The reference table cases are written by `make_trim_cases.tcl`, run by tclsh from the project root as its first lines say. The trim tables hold IR, the replica current and VRP at every code, at the formula IBIAS x 8/(8 + code) except where a case moves one code. The load tables hold VRP with no load, at 320 - 20 x code mV, and under 16 uA, 1% lower except where a case moves one row. The cases are listed in the following table.

| Case                    | Content                                                         | Expected result                           |
|-------------------------|-----------------------------------------------------------------|-------------------------------------------|
| trim_inside.csv         | code 4 at tt 1.9% high, ranges at ss_hot and ff_cold 1.9% off    | passes                                    |
| trim_past.csv           | the same at 2.1%                                                | fails at code 4 and at both ranges        |
| trim_worst_ab.csv       | code 2 1.5% low and code 6 1.2% high                            | worst code 2                              |
| trim_worst_ba.csv       | rows of trim_worst_ab.csv in reverse order                      | worst code 2                              |
| trim_worst_swap.csv     | code 2 1.2% low and code 6 1.5% high                            | worst code 6                              |
| trim_garbled.csv        | IR of code 3 typed as 7.2o3 on line 6                           | fails, names line 6                       |
| trim_missing_code.csv   | code 5 left out                                                 | fails, names code 5                       |
| load_inside.csv         | ss_cold 1.08 code 7 moves by 4.9%                               | passes                                    |
| load_past.csv           | the same at 5.1%                                                | fails, names ss_cold 1.08 and code 7      |
| load_worst_ab.csv       | ss_cold 1.08 code 7 at 3% and ff_hot 1.2 code 0 at 4%           | worst ff_hot 1.2 code 0                   |
| load_worst_ba.csv       | rows of load_worst_ab.csv in reverse order                      | worst ff_hot 1.2 code 0                   |
| load_worst_swap.csv     | the two moves exchanged                                         | worst ss_cold 1.08 code 7                 |
| load_garbled.csv        | loaded VRP of ff_cold 1.2 code 2 typed as 2o0.5 on line 45       | fails, names line 45                      |
| load_missing_row.csv    | the row of tt 1.2 code 3 left out                               | fails, names tt 1.2 and code 3            |

## 8 Control stage and converter study cases

The control stage and converter cases are written by `make_table_cases.tcl` from `doc/control_study.csv` and `doc/converter.csv`, run by tclsh from the project root as its first lines say. They are listed in the following table.

| Case                  | Defect                                                     | Expected result                            |
|-----------------------|------------------------------------------------------------|--------------------------------------------|
| control_garbled.csv   | the gain of line 7 with a letter o after its first digit   | fails, names line 7 and the value          |
| control_missing.csv   | the rows of ff_hot 1.08 left out                           | fails, names ff_hot 1.08 at 400 MHz        |
| control_twice.csv     | line 3 given again as line 30                              | fails, names line 30 and tt 1.2 at 550 MHz |
| converter_garbled.csv | the settle error of ff_cold with a letter o after its sign | fails, names ff_cold 1.2 and the value     |
| converter_missing.csv | the row of ff_cold left out                                | fails, no settle error for ff_cold 1.2     |

## 9 Grid case

`res_ten_nm_grid.mag` is alf_res_hpo at W 0.69 um, L 15.71 um and N 4, drawn by the tile generator in a Magic session of its own by `make_grid_case.tcl`, run by tclsh from the project root as its first lines say. Every edge lies on the 10 nm grid, so Magic writes it with no magscale line, at magscale 1 1. The layout check should pass it and refuses it today, so its test is a listed miss.

## 10 OTA study cases

The AC and operating-point cases of the OTA study's readers are written by `make_ota_cases.tcl`, run by tclsh from the project root as its first lines say. An AC case is a wrdata record of magnitude in dB and phase in degrees against frequency. Each curve falls through 0 dB halfway between its last two points in log frequency, so the phase at unity gain is the mean of their phases. A sweep case holds the envelope difference and the common-mode error in V, and a rows case is a short CSV in the form of `doc/ota.csv`. The cases are listed in the following table.

| Case                     | Content                                                        | Expected result                          |
|--------------------------|----------------------------------------------------------------|------------------------------------------|
| ac_gain_below.txt        | DC gain of 31.9 dB                                             | unmet against 32 dB                      |
| ac_gain_above.txt        | DC gain of 32.1 dB, unity gain at 31.62 MHz                    | met, phase lag of 60 degrees             |
| ac_margin_past.txt       | phase of -135.1 degrees at unity gain                          | margin 44.9 degrees, unmet               |
| ac_margin_inside.txt     | phase of -134.9 degrees at unity gain                          | margin 45.1 degrees, met                 |
| ac_margin_turned.txt     | ac_margin_past.txt turned by a whole revolution                | margin 44.9 degrees                      |
| ac_never_unity.txt       | last point at 0.5 dB                                           | fails, never falls through unity gain    |
| ac_below_unity.txt       | first point at -3 dB                                           | fails, at or below unity gain            |
| ac_positive_feedback.txt | phase of 178 degrees at the first point                        | fails, positive feedback                 |
| ac_garbled.txt           | a letter in the magnitude of line 2                            | fails, not a number                      |
| ac_cut.txt               | the record ends inside its last line                           | fails, the record is cut                 |
| op_short_wide.txt        | a sink with 49 mV of room, then a load with 51 mV              | the sink alone is short                  |
| op_wide_short.txt        | the same two devices in the other order                        | the sink alone is short                  |
| op_missing.txt           | the sink's gds left out                                        | fails, names the vector                  |
| op_garbled.txt           | an ngspice note run into the sink's Vds                        | fails, not a number                      |
| op_twice.txt             | the load printed twice                                         | fails, printed more than once            |
| cm_low_worst.txt         | errors of -20.1, 3 and 19.9 mV over the sweep                  | largest 20.1 mV, unmet                   |
| cm_high_worst.txt        | errors of 19.9, 3 and -20.1 mV                                 | largest 20.1 mV, unmet                   |
| cm_two_points.txt        | a sweep of two points                                          | fails, not 3 points                      |
| cm_shifted.txt           | the middle point at 0.1 V                                      | fails, names the point                   |
| cm_garbled.txt           | a letter in the error of line 2                                | fails, not a number                      |
| ota_rows.csv             | two conditions of the study's CSV, tt 1.2 and ss_hot 1.08      | reads VOCM of ss_hot 1.08                |
| ota_rows_short.csv       | line 3 a field short                                           | fails, names line 3                      |
| ota_rows_garbled.csv     | a letter in VOCM of tt 1.2                                     | fails, names the column and condition    |

`cmfb_crossed.patch` is written by hand. It swaps VCMSENSE and VCMREF at the error pair of `netlists/alf_cmfb.spice`, and its first lines say that it is a deliberate test bug. The test applies it to a copy of the source.

## 11 Trim error and mismatch cases

The trim error cases are also written by `make_trim_cases.tcl`. Each holds the trim law at all fourteen conditions, the seven corners at 1.2 V and 1.08 V, at the formula except where a case moves one code. They are listed in the following table.

| Case                         | Content                                                           | Expected result                      |
|------------------------------|-------------------------------------------------------------------|--------------------------------------|
| errors_inside.csv            | ss_cold 1.08 code 5 1.9% high                                     | passes, worst ss_cold 1.08 code 5    |
| errors_past.csv              | the same at 2.1%                                                  | fails at ss_cold 1.08 code 5         |
| errors_worst_ab.csv          | tt_hot 1.2 code 1 1.8% low and ff_cold 1.08 code 6 1.5% high      | worst tt_hot 1.2 code 1              |
| errors_worst_ba.csv          | rows of errors_worst_ab.csv in reverse order                      | worst tt_hot 1.2 code 1              |
| errors_worst_swap.csv        | the two sizes exchanged                                           | worst ff_cold 1.08 code 6            |
| errors_missing_condition.csv | the rows of ff_hot 1.08 left out                                  | fails, names ff_hot 1.08 and code 0  |
| errors_extra_condition.csv   | the rows of ff_hot 1.32 added                                     | fails, 8 rows outside the conditions |
| errors_garbled.csv           | replica current of ss_hot 1.2 code 2 typed as 8.0o0000 on line 37 | fails, names line 37                 |

The mismatch cases are written by `make_mismatch_cases.tcl`, run by tclsh from the project root as its first lines say. A sample case holds one value for each of seeds 1 to 16. The sixteen values of VRP at code 3 are written in the generator, with a mean of 232.5 mV and a sample sigma of 0.8165 mV. The extremes cases hold IF at 4 uA for every seed except where a case moves one. The coefficient cases are short parameter files in the form of the kit's `models_global.spice`. The cases are listed in the following table.

| Case                       | Content                                                                    | Expected result                               |
|----------------------------|----------------------------------------------------------------------------|-----------------------------------------------|
| mismatch_samples.csv       | VRP at tt 1.2 and 20 mV lower at ss_hot 1.08, and IF at tt 1.2             | mean 232.5 mV, sigma sqrt(10/15) mV at tt 1.2 |
| mismatch_failed.csv        | seed 7 of VRP at tt 1.2 failed                                             | fails, names seed 7                           |
| mismatch_missing_seed.csv  | seed 11 left out                                                           | fails, names seed 11                          |
| mismatch_garbled.csv       | the value of seed 9 typed as 233.o on line 11                              | fails, names line 11                          |
| mismatch_header.csv        | figure and value columns exchanged in the header                           | fails, names the header                       |
| mismatch_twice.csv         | the row of seed 5 given again on line 19                                   | fails, names lines 19 and 7                   |
| mismatch_extremes_ab.csv   | IF 3.9 uA at seed 3 and 4.2 uA at seed 12                                  | least seed 3, greatest seed 12                |
| mismatch_extremes_ba.csv   | rows of mismatch_extremes_ab.csv in reverse order                          | least seed 3, greatest seed 12                |
| mismatch_extremes_swap.csv | the two values exchanged                                                   | least seed 12, greatest seed 3                |
| mismatch_tie.csv           | 3.9 uA at seeds 4 and 13, 4.2 uA at seeds 6 and 10, rows from seed 16 down | least seed 4, greatest seed 6                 |
| models_expression.spice    | the lvt nfet constant given as an expression in braces                     | fails, not a plain number                     |
| models_twice.spice         | the lvt nfet constant given twice, the second time in capitals             | fails, names lines 5 and 3                    |

The tests also read a sample table that does not exist and fail it.

## 12 Sizing report cases

The sizing report cases are written by `make_sizing_cases.tcl`, run by tclsh from the project root as its first lines say. A reference case is a trim table of all fourteen conditions with IR and the replica current at the formula IBIAS x 8/(8 + code). Its VRP is IR x 32 kohm with RR at the corner's sheet resistance against tt, so it gives the formula's centre at every condition and code. The generator reads the sheet resistances from `sizing/devices.tcl`, so it is run again after `make characterise`. A sample case holds every figure a fixed part over its mean at odd seeds and the same part under it at even seeds. The part is 0.5% for VRP, 0.4% for IR and the replica current and 0.75% for IF, so each relative sigma is that part x sqrt(16/15). The cases are listed in the following table.

| Case                          | Content                                                        | Expected result                                         |
|-------------------------------|----------------------------------------------------------------|---------------------------------------------------------|
| sizing_reference_formula.csv  | VRP at the formula                                             | fc of the formula, code 3 at tt, 6 at ss_cold, 7 at ss_hot and 0 at ff_cold |
| sizing_reference_high.csv     | VRP of ss_hot 1.08 5% over the formula at every code           | fc 454.5 MHz at ss_hot 1.08, code 7                     |
| sizing_reference_missing.csv  | the rows of ss_hot 1.08 left out                               | fails, names ss_hot 1.08 and code 0                     |
| sizing_reference_garbled.csv  | VRP of tt 1.2 code 3 typed as 232.7o7273 on line 6             | fails, names line 6                                     |
| sizing_reference_extra.csv    | the rows of tt 1.32 added                                      | fails, 8 rows outside the conditions                    |
| sizing_samples.csv            | reference set at codes 0, 3 and 7 and input set, at tt 1.2 and ss_hot 1.08 | sigmas of 0.516% for VRP, 0.413% for IR and 0.775% for IF |
| sizing_samples_failed.csv     | seed 9 of VRP at code 7 at ss_hot 1.08 failed                  | fails, names seed 9                                     |

The tests also read a reference table that does not exist and fail it.

## 13 Power-up cases

The power-up cases are written by `make_startup_cases.tcl`, run by tclsh from the project root as its first lines say. Each is a VRP waveform in the two columns that ngspice's wrdata writes, a sample every 10 ns from 0 to 1000 ns. The base waveform is 0 V up to 190 ns, 0.19 V up to 290 ns and 0.2 V after, so with a band of 1% around 0.2 V and the count started at 90 ns it settles 200 ns after the start. The cases are listed in the following table.

| Case                    | Content                                              | Expected result          |
|-------------------------|------------------------------------------------------|--------------------------|
| startup_step.txt        | the base waveform                                    | 200 ns                   |
| startup_inside.txt      | 0.99% over at 500 ns                                 | 200 ns                   |
| startup_past.txt        | 1.01% over at 500 ns                                 | 410 ns                   |
| startup_over_under.txt  | 2% over at 400 ns and 2% under at 600 ns             | 510 ns                   |
| startup_under_over.txt  | 2% under at 400 ns and 2% over at 600 ns             | 510 ns                   |
| startup_unsettled.txt   | 0.21 V at the last sample                            | fails, not settled       |
| startup_garbled.txt     | the value at 110 ns typed as 0.1q9 on line 12        | fails, names line 12     |
| startup_backwards.txt   | line 13 repeats the time of line 11, 100 ns          | fails, time does not rise on line 13 |

The waveforms are read by the edge counter's waveform reader, as the study reads its runs. The tests also read a waveform that does not exist and fail it.
