# Model noise NaN in Icarus from $itor

The model's noise generator is a 64-bit xorshift whose top 53 bits become a uniform number. Under Icarus Verilog 13 every state variable was NaN from the first step, while the same source under Verilator ran.

Icarus's `$itor` keeps only the low 32 bits of a 64-bit argument and returns a signed value, so the uniform number came out negative, and `$ln` of it is NaN. Verilator converts the whole value. The conversion is now a cast, `real'(state >> 11)`, which both simulators take whole.
