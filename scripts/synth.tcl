# =============================================================================
# synth.tcl
# Yosys synthesis of sar_cal onto sg13g2_stdcell
# =============================================================================

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set kit     [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cells   [file join $kit spice sg13g2_stdcell.spice]
set work    [file join $root build logic]
file mkdir $work

# Scan, clock-gate, hold and fill cells are never wanted in this block
set excluded {sg13g2_sdf* sg13g2_*lgcp* sg13g2_sighold sg13g2_antennanp
              sg13g2_fill_* sg13g2_decap_* sg13g2_dlygate*}
set dont_use {}
foreach pattern $excluded { lappend dont_use -dont_use $pattern }

# -----------------------------------------------------------------------------
# Read and elaborate
# -----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang [file join $root rtl sar_cal.sv] --top sar_cal
hierarchy -check -top sar_cal
synth -top sar_cal -flatten

# -----------------------------------------------------------------------------
# Map
# -----------------------------------------------------------------------------

# The kit has rising-edge flops with reset to 0 only, so dfflibmap adds
# inverters for the falling-edge flops and for those that reset to 1.
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_merge -share_all
opt_clean -purge

# Buffers leave one gate on the clk pin and on the shared clock inverter, so
# the flops see sharp edges even when the pin is driven through a source
# impedance into pad capacitance.
setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/w:CLK
clkbufmap -buf sg13g2_buf_2 X:A

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert -mapped -noinit
stat -liberty $liberty

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

write_verilog -noattr -noexpr [file join $work sar_cal_gates.v]
write_json [file join $work sar_cal.json]

exec tclsh [file join $root scripts spice_netlist.tcl] \
    [file join $work sar_cal.json] $cells [file join $root build sar_cal.spice]
