# Routed netlist with every placed cell
# The flow's own 6_final.v leaves out physical-only cells, and the power-down bench needs the fill
# cells too.
read_db $::env(FLOW_RESULTS)/6_final.odb
write_verilog $::env(FLOW_NETLIST)
