# ==============================================================================
# constraint.sdc : controller timing at 32 MHz
# ==============================================================================

# ---- Clock -------------------------------------------------------------------
# Port budgets count from CLK at the pin, where clkgen also takes it.
create_clock -name CLK -period 31.25 [get_ports CLK]

# ---- Comparator --------------------------------------------------------------
# CMP is valid 10 ns after the falling edge fires the comparator (tcc_decision).
set_input_delay -clock CLK -clock_fall -max 10.0 [get_ports CMP]
# The hold latch keeps CMP until the next decision, after that edge.
set_input_delay -clock CLK -clock_fall -min 0.0  [get_ports CMP]

# ---- Analog controls ---------------------------------------------------------
set analog_controls [get_ports {THR[*] DUP[*] DDN[*] CMPEN TRK CALS PD}]
# Valid within 3.5 ns, which leaves the DAC 12 ns before the falling edge
set_output_delay -clock CLK -max 27.75 $analog_controls
# Controls may move at once after the rising edge, while clkgen holds CKC low.
set_output_delay -clock CLK -min 0.0   $analog_controls

# ---- Sensor hub --------------------------------------------------------------
# Half a period each way to the hub's own 32 MHz domain (RST_N is asynchronous).
set hub_inputs  [get_ports {RST_N EN CAL}]
set hub_outputs [get_ports {CODE[*] DONE BUSY CAL_ERR}]
set_input_delay  -clock CLK 15.625 $hub_inputs
set_output_delay -clock CLK 15.625 $hub_outputs

# ---- Environment -------------------------------------------------------------
# About the gate of a DAC control inverter
set_load 0.010 [all_outputs]
# A small cell's edge over a short wire
set_input_transition 0.2 [all_inputs]

# ---- On-chip variation -------------------------------------------------------
# 5 % early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05
