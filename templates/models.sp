* stackarc device models, {{PROCESS}} corner, continuous FET sections of the kit
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {{MODELS}}/continuous/parameters_fet_{{PROCESS}}.spice
.include {{MODELS}}/continuous/parameters_res_nom.spice
.include {{MODELS}}/continuous/parameters_cap_nom.spice
.include {{MODELS}}/continuous/models_global.spice
.include {{MODELS}}/continuous/models_fet.spice
