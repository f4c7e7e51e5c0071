* CORNERS
* Process, resistor and capacitor corners of the specification, built from the kit's combined models.
* The kit's own ss and ff sections keep typical resistors and capacitors.

.lib tt
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/tt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
.endl tt

.lib ss_cold
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_high.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/ss.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice"
.endl ss_cold

.lib ff_hot
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_low.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/ff.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice"
.endl ff_hot

.lib tt_mm
.param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/tt.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
.include "@PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
.endl tt_mm
