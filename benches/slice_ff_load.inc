* The codes are not read here, so each slice flip-flop is only its pin loads. XSPICE flip-flops put a
* breakpoint on every output edge, and 64 of them switch at each hit.
.subckt rt_slice_ff clk d q vdd vss
cclock clk vss 1.8f
cdata d vss 1.7f
.ends rt_slice_ff
