rtl/sieslice_pkg.sv
regmap/generated/sieslice_regs_pkg.sv
regmap/generated/sieslice_regs.sv
rtl/rst_sync.sv
rtl/deser.sv
rtl/bbpd.sv
rtl/cdr_loop.sv
rtl/prbs7_chk.sv
rtl/offset_cal.sv
rtl/dfe_search.sv
rtl/vcentre.sv
rtl/train_seq.sv
rtl/regs_cdc.sv
rtl/sieslice_logic.sv
