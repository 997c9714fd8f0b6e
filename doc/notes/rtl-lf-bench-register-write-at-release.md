# rtl: a register write on the release edge is lost

**Failure.** Two early runs of tb/hawtc_lf_tb.sv disagreed with its reference model.
The first reported 4239 mismatches from the gear-shift case on: the bench read STATUS
on a falling edge of its own, so the design took a REF edge that the model never
stepped. With reads moved between edges, the second run still failed in the
sigma-delta case: the design's fine code one unit off the model's, in pairs, after a
`KI_LO = 0` write placed on the first REF edge after ARSTN rose.

**Cause.** The first was the bench's. The second is how the logic works: that edge is
the release edge, where the registers and the filter still load their presets
(hawtc_ctrl, `load = !run_q`), so the bus write is ignored and KI_LO stayed at its
default 5, while the model had taken the write.

**Fix.** No change to the logic: a write needs RSTN high before its edge, which is
now stated in hawtc_regs' header. The bench's model drops a write made on the release
edge, and the case writes one cycle later. `tests/test_rtl.py::test_filter_bench`
then passed: `hawtc_lf_tb: PASS 72934 checks`.
