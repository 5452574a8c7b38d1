# ==============================================================================
# defaults.tcl : tile parameters until the sizing script writes them
# ==============================================================================
# Lengths in um. W and H of a ring are the sides of its inner box.

array set tile {
    alf_ring_ptap      {W 2.0   H 2.0}
    alf_ring_ntap      {W 2.0   H 2.0}
    alf_finger_n       {W 1.0   L 0.35   NF 4}
    alf_finger_p       {W 2.0   L 0.35   NF 4}
    alf_pair_abba_n    {W 1.0   L 0.5    U 2}
    alf_pair_abba_p    {W 2.0   L 0.5    U 2}
    alf_mirror_n       {W 1.0   L 0.5    LEGS {11 1 2 4 11}}
    alf_mirror_p       {W 2.0   L 0.5    LEGS {2 1 1 2}}
    alf_xpair_n        {W 0.5   L 0.35   U 2}
    alf_xpair_p        {W 1.0   L 0.35   U 2}
    alf_follower_nvt   {W 1.0   L 0.5    U 2}
    alf_res_hpo        {W 0.69  L 5.0    N 4}
}
