* The cells of bench dac_dnl
* sampler, extracted by Magic
.subckt sampler A B
.ends
* cdac
.subckt cdac A B
.ends
