set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build synth]
if {![info exists ::env(PDK_ROOT)]} {
  error "PDK_ROOT is not set"
}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file exists $liberty]} {
  error "liberty not found: $liberty"
}

# read
yosys read_liberty -lib $liberty
yosys read_slang [file join $root rtl wake_seq.sv] --top wake_seq
yosys hierarchy -check -top wake_seq

# generic synthesis
yosys synth -top wake_seq -flatten

# map to sg13g2_stdcell
# opt_merge shares the latch enable inverter before abc, which would
# otherwise keep one gate for each latch
yosys dfflibmap -liberty $liberty
yosys opt_merge
yosys abc -liberty $liberty
yosys opt_clean -purge

# ties and buffers
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# checks
yosys stat -liberty $liberty
yosys check -assert -noinit -mapped

# write
# one set of names in both netlists
yosys rename -enumerate
yosys write_verilog -noattr -noexpr [file join $out wake_seq.v]
yosys write_json [file join $out wake_seq.json]
