rtl/reset_sync.sv
rtl/ref_loss.sv
rtl/level_sync.sv
rtl/fb_count.sv
rtl/band_search.sv
rtl/lock_detect.sv
rtl/drift_track.sv
rtl/trim_lines.sv
rtl/registers.sv
rtl/sequencer.sv
rtl/onefold_logic.sv
