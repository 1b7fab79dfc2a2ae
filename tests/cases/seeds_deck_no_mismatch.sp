* Made-up nominal deck whose sections have no mismatch variant
.lib seeds_models.lib mos_ss
.lib seeds_models.lib dio_tt
.option seed=1 
.temp 27
.param vdd=1.2
.include cells.spice
.model counter_cosim d_cosim simulation="ivlng" sim_args=["./cosim1234"]
R1 vdd 0 1k
.end
