* The cells of bench tcc_noise
* tcc_stage, extracted by Magic
.subckt tcc_stage A B
.ends
