* wakeup_code0: the wakeup bench at bank code 0
.param code=0
.include wakeup_run.sp
