# Every instance is written, tap and fill cells included, so that the SPICE conversion decides
# which cells hold devices.
read_db $::env(ROUTED_RESULTS)/6_final.odb
write_verilog $::env(ROUTED_VERILOG)
