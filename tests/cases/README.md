# Check cases

The layouts in this folder are the cases of the project's own layout checks. Each is a tile drawn by its generator with a defect cut into it, a broken file, or a small layout written by hand.

## 1 Ring check cases

The ring check cases are written by `make_cases.tcl`, run by Magic from the project root as its first lines say. They are listed in the following table.

| Case                    | Defect                                                       | Expected result     |
|-------------------------|--------------------------------------------------------------|---------------------|
| ring_gap_ptap.mag       | gap of one grid step across tap, li and met1 of one side     | fails, tap open     |
| ring_split_ntap.mag     | two such gaps, two pieces joined only by the n-well          | fails, tap open     |
| ring_gap_met1_ptap.mag  | gap of one grid step in met1 only                            | fails, met1 open    |
| garbled.mag             | a rectangle with a word for a coordinate                     | fails               |
| empty.mag               | no content                                                   | fails               |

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

The layout check also reads `empty.mag`, `garbled.mag` and a file that does not exist, and fails each of them.

The hand case `hand_pair.mag` with its extraction `hand_pair.ext` is written by hand and read by the check's Tcl procedures without Magic. It holds two devices with fingers of unequal width, and the test that reads it works their centroids in its comments. The folder's `.gitignore` keeps `hand_pair.ext`, which the project's ignore list would otherwise leave out with the built extractions.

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
| study_no_start.csv            | ss_cold 1.08 never starts                                 | fails start, reach_high, reach_low and settle at ss_cold 1.08 with no start |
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

