* comparator replay cases, made by generate.py beside this file
.param ncase=210 skip=2 tfirst=1.954737e-06
