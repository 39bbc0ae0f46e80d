* run at tt
.param lset=118
.include cells.spice
.param lset=118.0
.end
