set cell ring_pmos_pair_mixer
set generator ring_nwell
set inner pmos_pair_mixer
set params {gap 0.6 width 0.84 rows 2}
