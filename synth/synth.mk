SYNTH_OUT := build/synth

.PHONY: wake_seq_synth
wake_seq_synth: $(SYNTH_OUT)/wake_seq.spice

$(SYNTH_OUT)/wake_seq.v $(SYNTH_OUT)/wake_seq.spice &: rtl/wake_seq.sv synth/wake_seq.tcl synth/spice_netlist.py synth/run.sh
	bash synth/run.sh
