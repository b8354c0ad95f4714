set cell ring_pmos_pair_n8
set generator ring_nwell
set inner pmos_pair_n8
set params {gap 0.5 width 0.5 rows 1}
