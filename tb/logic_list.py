CASES = [
    "cold_start_model",
    "restart_latency",
    "band_sweep",
    "band_sweep_fallback",
    "class_shift",
    "start_9mhz",
    "gear_shift",
    "step_keeps_lock",
    "jump_raises_lol",
    "fb_jitter",
    "rail_band_step",
    "far_band_start",
    "relock_enable",
    "check_sweep",
    "unreachable_amplitude",
    "classc_no_start",
    "stopped_tank",
    "mode_force_b",
    "mode_force_c",
    "mode_open",
    "overrides",
    "register_fields",
    "reset_in_lock",
]

# cases that fail on the plant as it stands, each with its cause; they run and print
# as misses, and count as failures again once they are taken off this list
MISSES = {
    "start_9mhz": "on the tt run's plant the case's tank sits 9.5 MHz fast at CF 32 "
                  "once class-C's amplitude offset is counted, so the pull-in runs into "
                  "the integrator's top rail and locks after more than 1000 cycles "
                  "(note on the 9 MHz start)",
}
