* capacitor corners for the cap_carea reader: typ and wcs as in the kit, bcs garbled, hot without cap_carea
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.param cap_cpara  = 1.1
.ENDL cap_wcs

.LIB cap_bcs
.param cap_carea = 0.9**1.5E-15
.param cap_cpara  = 0.9
.ENDL cap_bcs

.LIB cap_hot
.param cap_cpara  = 1.0
.ENDL cap_hot
