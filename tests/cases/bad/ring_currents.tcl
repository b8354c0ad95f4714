set cell ring_currents
set generator ring_sub
set inner ../pair_min
set params {gap 0.5 width 0.5 rows 1}
set currents {B 0}
