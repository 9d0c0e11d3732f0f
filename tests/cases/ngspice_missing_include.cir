deck whose include file is absent
.include ngspice_absent.inc
rload a 0 1k
.end
