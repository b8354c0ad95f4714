set cell ring_pair_mixer
set generator ring_sub
set inner pair_mixer
set params {gap 0.6 width 0.84 rows 2}
