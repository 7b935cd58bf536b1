#------------------------------------------------------------------------------
# standby_logic.tcl  pll_control mapped to kit cells for standby
#------------------------------------------------------------------------------
# usage: ROOT=... LIBERTY=... yosys -c benches/standby_logic.tcl
# Writes logic_cells.json (yosys stat) in the working folder. The cells left
# out are those that the stock flow's sky130hd platform will not place.
yosys -import

set rtl     [file join $::env(ROOT) rtl pll_control.sv]
set liberty $::env(LIBERTY)
set excluded {-dont_use *lpflow* -dont_use *probe*}

# Generic synthesis, with the kit's cells known as black boxes
read_liberty -lib $liberty
read_slang $rtl
synth -top pll_control -flatten

# Mapping to the kit's cells
dfflibmap -liberty $liberty {*}$excluded
abc -liberty $liberty {*}$excluded
opt_clean
check -assert

# Cell counts
tee -q -o logic_cells.json stat -json
