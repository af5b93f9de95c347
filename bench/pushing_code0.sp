* pushing_code0: frequency at supplies of 1.08, 1.20 and 1.32 V, bank code 0, one run per VTUNE
.param code=0
.include pushing_runs.sp
