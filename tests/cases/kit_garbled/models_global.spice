* matching coefficient with no value
.param
+ sw_mm_cmim = ;  MIM capacitor Ca CBCM data
