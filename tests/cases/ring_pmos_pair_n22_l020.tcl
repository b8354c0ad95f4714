set cell ring_pmos_pair_n22_l020
set generator ring_nwell
set inner pmos_pair_n22_l020
set params {gap 0.6 width 0.84 rows 2}
