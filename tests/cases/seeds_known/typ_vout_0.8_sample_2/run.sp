* Made-up copy-bench sample
.lib models.lib mos_tt_mismatch
.option seed=12
.end
