# Ring check cases

The layouts in this folder are written by `make_cases.tcl`, run by Magic from the project root as its first lines say. Each case is a tap ring drawn by the ring generator with a defect cut into it, or a broken file.

| Case                    | Defect                                                       | Expected result     |
|-------------------------|--------------------------------------------------------------|---------------------|
| ring_gap_ptap.mag       | gap of one grid step across tap, li and met1 of one side     | fails, tap open     |
| ring_split_ntap.mag     | two such gaps, two pieces joined only by the n-well          | fails, tap open     |
| ring_gap_met1_ptap.mag  | gap of one grid step in met1 only                            | fails, met1 open    |
| garbled.mag             | a rectangle with a word for a coordinate                     | fails               |
| empty.mag               | no content                                                   | fails               |
