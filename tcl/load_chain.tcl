# designs/chain.v linked on one corner's libraries, with its constraints
# Environment: LUTRIM_LIBERTY (the corner's libraries), LUTRIM_DESIGN

# OpenSTA names a cell's library from its first definition but times with the last one
# read, so only the corner's own libraries are read here.
foreach lib $env(LUTRIM_LIBERTY) {
  read_liberty $lib
}
read_verilog $env(LUTRIM_DESIGN)
link_design chain

read_sdc [file join [file dirname [info script]] chain.sdc]
