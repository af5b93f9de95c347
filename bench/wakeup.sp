* wakeup: power-down release to settled amplitude, from a settled power-down state, bank code 3
.param code=3
.include wakeup_run.sp
