rtl/reset_sync.sv
rtl/registers.sv
rtl/lo_counter.sv
rtl/lock_detector.sv
rtl/word_handshake.sv
rtl/sequencer.sv
rtl/mash.sv
rtl/needlo_logic.sv
