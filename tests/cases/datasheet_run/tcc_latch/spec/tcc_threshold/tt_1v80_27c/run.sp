* tcc_threshold
.subckt tcc_stage A B
.ends
