* The cells of bench hold_droop
* sampler, extracted by Magic
.subckt sampler A B
.ends
