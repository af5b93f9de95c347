* pushing: frequency at supplies of 1.08, 1.20 and 1.32 V, bank code 3, one run per VTUNE
.param code=3
.include pushing_runs.sp
