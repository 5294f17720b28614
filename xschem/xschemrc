source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]

# The kit's rc makes every xschem listen on TCP port 2022 for bespice wave.
# Parallel netlist runs then fight over the port, so the listener is left off.
set bespice_listen_port {}
