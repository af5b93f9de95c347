* wakeup_code7: the wakeup bench at bank code 7
.param code=7
.include wakeup_run.sp
