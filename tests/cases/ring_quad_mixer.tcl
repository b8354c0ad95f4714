set cell ring_quad_mixer
set generator ring_sub
set inner quad_mixer
set params {gap 0.6 width 0.84 rows 2}
