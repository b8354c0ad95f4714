set cell noparams
set generator pair
