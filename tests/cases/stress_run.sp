Stress measurement test deck
.include cells.spice
XSAMP in top clk vdd 0 sampler
.end
