* The cells of bench cdac_lsb
* sampler, extracted by Magic
.subckt sampler A B
.ends
* cdac
.subckt cdac A B
.ends
