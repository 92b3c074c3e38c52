* The cells of bench cal_input
* sampler, extracted by Magic
.subckt sampler A B
.ends
* tcc_stage, extracted by Magic
.subckt tcc_stage A B
.ends
* tcc_latch, extracted by Magic
.subckt tcc_latch A B
.ends
* cdac
.subckt cdac A B
.ends
* refgen
.subckt refgen A B
.ends
* clkgen
.subckt clkgen A B
.ends
