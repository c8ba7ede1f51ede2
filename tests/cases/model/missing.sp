missing  deck whose include is not there
.include nothing.inc
.end
