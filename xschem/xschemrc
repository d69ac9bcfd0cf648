# simtrimsram xschem setup

# Point the kit's setup at IHP even where the shell names another kit
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Find the project's own cells by name
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
