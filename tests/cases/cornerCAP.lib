* MIM corner sections in the form of the kit's cornerCAP.lib, with round numbers
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.8*1.5E-15
.param cap_cpara  = 0.8
.ENDL cap_bcs

.LIB cap_wcs
.param cap_carea = 1.2*1.5E-15
.param cap_cpara  = 1.2
.ENDL cap_wcs

.LIB cap_broken
.param cap_cpara  = 1.0
.ENDL cap_broken
