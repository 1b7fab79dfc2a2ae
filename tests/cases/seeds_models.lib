* Made-up corner library with nominal and mismatch sections
.LIB mos_tt
.param mos_shift=0
.ENDL mos_tt

.LIB mos_tt_mismatch
.param mos_shift=agauss(0, 1, 3)
.ENDL mos_tt_mismatch

.LIB dio_tt
.param dio_shift=0
.ENDL dio_tt
