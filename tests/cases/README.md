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

