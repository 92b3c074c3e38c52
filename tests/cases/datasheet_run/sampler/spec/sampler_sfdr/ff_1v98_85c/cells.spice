* The cells of bench sampler_sfdr
* sampler, extracted by Magic
.subckt sampler A B
.ends
