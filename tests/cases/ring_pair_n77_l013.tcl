set cell ring_pair_n77_l013
set generator ring_sub
set inner pair_n77_l013
set params {gap 0.6 width 0.84 rows 2}
