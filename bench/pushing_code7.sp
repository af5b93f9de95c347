* pushing_code7: frequency at supplies of 1.08, 1.20 and 1.32 V, bank code 7, one run per VTUNE
.param code=7
.include pushing_runs.sp
