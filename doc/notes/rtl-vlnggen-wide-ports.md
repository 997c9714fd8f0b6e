# rtl: vlnggen's d_cosim shim could not build the cosimulation wrapper

**Failure.** `ngspice vlnggen` on a module with the cosimulation interface's ports
(`input logic [47:0] in_vec`, `output logic [116:0] out_vec`) stopped in the C++
compile of ngspice's `verilator_shim.cpp`:
`macro "VL_DATA" passed 5 arguments, but takes just 4` on `VL_DATA(W,out_vec,116,0,4)`.
Seen on a stub of those two ports, built with
`ngspice vlnggen -- --top-module t t.sv` (ngspice 45, Verilator 5.046).

**Cause.** The stock shim (ngspice 45) is written for ports of up to 32 bits.
Verilator declares a port over 64 bits as `VL_OUTW(&out_vec,116,0,4)`, a word array
with a fifth argument, and the shim's `VL_DATA(size, name, msb, lsb)` takes four: that
is the compile error. Reading the shim shows two more faults that no run exposed:
- every bit is set and read with `1 << bit` on an `int`, undefined from bit 31 up, and
  the 48-bit `in_vec` is held in a 64-bit integer;
- `Cosim_setup` builds the Verilator context in a `std::unique_ptr` that frees it on
  return, while the model keeps a pointer to it.
Two more traps of the same script: it names the library after the last `.v` source
(with only `.sv` sources it wrote `.so`, a hidden file), and ngspice exits 0 when
Verilator fails.

**Fix.** `rtl/cosim.mk` copies the shim from ngspice's scripts folder into
`build/cosim/shim/`, applies `rtl/cosim_shim.patch` (a variadic `VL_DATA`, bit access
by overloaded helpers for integers and `VlWide` arrays, a context that lives as long
as the model), and puts that folder first on ngspice's `sourcepath` through
`build/cosim/.spiceinit`, where vlnggen looks for the shim. The top file is passed as
a link `hawtc_cosim.v`, so the library is `build/cosim/hawtc_cosim.so`, and the recipe
fails when the library is missing. `make -f rtl/cosim.mk cosim` then built it, and
`benches/cosim_smoke.sp` (tt) read back CC = 31, TAIL = 20, AT = 8 and CF[0] on /
CF[63] off at 32 units from the presets (asymmetric codes, which a list in another order
would not give back), and the fine code after each REF edge equal to a reference model's
(tests/test_rtl.py, test_cosim_smoke).

**Limit left.** The shim keeps its last output values in one static table for the
library: load one d_cosim instance of a library in a deck.
