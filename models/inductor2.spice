* stand-in for the spiral model, to be replaced by the analytical model: a fixed 1 nH and 1 ohm in series, whatever the sizes
.subckt inductor2 P M SUB w=2 s=2.1 d=20 nr_r=1 cplate=1
L1 P mid 1n
R1 mid M 1
.ends inductor2
