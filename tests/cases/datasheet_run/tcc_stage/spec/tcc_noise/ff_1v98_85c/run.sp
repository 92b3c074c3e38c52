* tcc_noise
.subckt tcc_latch A B
.ends
