# rowramp xschem set-up: the kit's xschemrc, then this project's folder on the symbol path.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
