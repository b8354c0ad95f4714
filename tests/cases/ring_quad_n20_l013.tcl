set cell ring_quad_n20_l013
set generator ring_sub
set inner quad_n20_l013
set params {gap 0.6 width 0.84 rows 2}
