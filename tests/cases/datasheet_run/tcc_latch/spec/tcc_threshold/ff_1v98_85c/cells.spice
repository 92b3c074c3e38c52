* The cells of bench tcc_threshold
* tcc_latch, extracted by Magic
.subckt tcc_latch A B
.ends
