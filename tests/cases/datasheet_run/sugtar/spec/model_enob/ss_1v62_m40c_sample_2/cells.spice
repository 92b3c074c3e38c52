* The cells of bench model_enob
* tcc_stage
.subckt tcc_stage A B
.ends
* cdac
.subckt cdac A B
.ends
