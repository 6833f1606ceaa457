# boa_seq gate netlist with supplies

# drop the cells without logic: fill, decap, tap and antenna diodes
read_db $::env(NETLIST_ODB)
set physical {}
foreach library [[ord::get_db] getLibs] {
  foreach master [$library getMasters] {
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL}} {
      lappend physical [$master getName]
    }
  }
}

# write every cell's supply pins too, for the SPICE netlist
write_verilog -include_pwr_gnd -remove_cells $physical $::env(NETLIST_VERILOG)
