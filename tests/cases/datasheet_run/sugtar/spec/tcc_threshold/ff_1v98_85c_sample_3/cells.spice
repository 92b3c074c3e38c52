* The cells of bench tcc_threshold
* tcc_stage, extracted by Magic
.subckt tcc_stage A B
.ends
* tcc_latch, extracted by Magic
.subckt tcc_latch A B
.ends
