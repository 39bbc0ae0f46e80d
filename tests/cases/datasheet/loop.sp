loop gain of a test amplifier
.end
