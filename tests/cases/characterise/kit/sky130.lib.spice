* Card reader cases, laid out as the kit's combined library

.lib tt
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include continuous/parameters_res_nom.spice
.include continuous/models_resistors.spice
.endl tt

.lib ll
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include continuous/parameters_res_low.spice
.include continuous/models_resistors.spice
.endl ll

* corner factor 2 doubles the step of the high sheet
.lib hh
.param MC_PR_SWITCH=0
.param corner_factor=2
.param process_mc_factor=1
.include continuous/parameters_res_high.spice
.include continuous/models_resistors.spice
.endl hh

.lib mc
.param MC_PR_SWITCH=1
.param corner_factor=1
.param process_mc_factor=1
.include continuous/parameters_res_nom.spice
.include continuous/models_resistors.spice
.endl mc

.lib no_sheet
.param MC_PR_SWITCH=0
.param corner_factor=1
.include continuous/parameters_res_empty.spice
.include continuous/models_resistors.spice
.endl no_sheet

.lib no_body
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include continuous/parameters_res_nom.spice
.include continuous/no_body/models_resistors.spice
.endl no_body

.lib garbled
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include continuous/parameters_res_nom.spice
.include continuous/garbled/models_resistors.spice
.endl garbled

.lib no_parameters
.param MC_PR_SWITCH=0
.param corner_factor=1
.include continuous/models_resistors.spice
.endl no_parameters

.lib absent
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include continuous/parameters_res_absent.spice
.include continuous/models_resistors.spice
.endl absent

.lib no_subckt
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include continuous/parameters_res_nom.spice
.include continuous/no_subckt/models_resistors.spice
.endl no_subckt
