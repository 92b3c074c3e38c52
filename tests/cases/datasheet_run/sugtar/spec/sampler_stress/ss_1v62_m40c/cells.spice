* The cells of bench sampler_stress
* sampler, extracted by Magic
.subckt sampler A B
.ends
* cdac
.subckt cdac A B
.ends
