"""A monitor in the injection deck that stops a run at its first reference cycle without N ring cycles."""

# counter bits: a count of 2 N still reads as a slip
BITS = 6
# a stopped run goes on this long after the pulse that ended its cycle, so that s2 crosses
# after that pulse and the judge can read the cycle
HOLD = 1.5e-9
SLIPPED = "v(slipped)"
ARM_TABLE = "arm.txt"


def watch(n, arm, vdd):
    """kicks.simulate's watch: XSPICE lines that raise v(slipped) HOLD after the first pulse
    past `arm` that ends a reference cycle without n rising crossings of s2.

    The bridges' inputs draw no current, so the monitor only observes s2 and inj_p. A
    ripple counter of toggle flip-flops counts s2's rising crossings and is cleared a few
    picoseconds after each pulse, once a flip-flop clocked by that pulse has taken whether
    the count was n. Each bridge decides at the time point after its crossing, so its
    order against the pulse is known to one time step; the driver reads the stopped cycle
    again from the waveform. The arming step comes from a table source, which sets no
    breakpoint: a PWL source's two corners cut the step and moved later crossings by up to
    0.6 ps."""
    if not 0 < 2 * n < 2 ** BITS:
        raise ValueError(f"a {BITS}-bit monitor counts up to {2 ** BITS - 1}, not 2 x {n}")
    bits = [(n >> k) & 1 for k in range(BITS)]
    equal = " ".join(f"{'q' if bit else 'nq'}{k}" for k, bit in reversed(list(enumerate(bits))))
    fast = "rise_delay=1e-12 fall_delay=1e-12"
    lines = [
        "* slip monitor",
        "amon_arm %vd([arm 0]) monitor_arm",
        "amon_ring [%vd(s2p s2n)] [ring_d] monitor_ring",
        "amon_pulse [inj_p arm] [pulse_d arm_d] monitor_pulse",
        "amon_high high_d monitor_high",
        "amon_after pulse_d after_d monitor_after",
        "amon_late pulse_d late_d monitor_late",
        "amon_clear [after_d late_d] clear_d monitor_and",
        "amon_armed [pulse_d arm_d] sample_d monitor_and",
    ]
    clock = "ring_d"
    for k in range(BITS):
        lines.append(f"amon_b{k} high_d {clock} null clear_d q{k} nq{k} monitor_toggle")
        clock = f"nq{k}"
    lines += [
        f"amon_equal [{equal}] equal_d monitor_and",
        "amon_sample equal_d sample_d null null kept_d lost_d monitor_sample",
        "amon_hold lost_d held_d monitor_hold",
        "amon_out [held_d] [slipped] monitor_out",
        "rslipped slipped 0 1meg",
        f'.model monitor_arm filesource(file="{ARM_TABLE}" amploffset=[0] amplscale=[1]',
        "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        f".model monitor_ring adc_bridge(in_low=0 in_high=0 {fast})",
        f".model monitor_pulse adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} {fast})",
        ".model monitor_high d_pullup",
        # the sample is taken 1 ps after the pulse's bridge and the count cleared from 4 to 7 ps
        ".model monitor_after d_buffer(rise_delay=3e-12 fall_delay=3e-12)",
        ".model monitor_late d_inverter(rise_delay=6e-12 fall_delay=6e-12)",
        f".model monitor_and d_and({fast})",
        f".model monitor_toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 {fast})",
        f".model monitor_sample d_dff(clk_delay=1e-12 ic=1 {fast})",
        f".model monitor_hold d_buffer(rise_delay={HOLD:.4g} fall_delay=1e-12)",
        ".model monitor_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12)",
        ".option xtrtol=7",
    ]
    table = f"0 0\n{arm:.10e} 0\n{arm + 10e-12:.10e} {vdd:.4g}\n1 {vdd:.4g}\n"
    return "\n".join(lines) + "\n", SLIPPED, {ARM_TABLE: table}
