{%- import "devices.j2" as dev -%}
{{ dev.header("dpi_synapse", "designs/dpi_synapse/sizes.toml") }}
{{ dev.port("vdd", 0) }}
{{ dev.port("vss", 1) }}
{{ dev.port("pre", 2, "ipin") }}
{{ dev.port("vw", 3, "ipin") }}
{{ dev.port("vthr", 4, "ipin") }}
{{ dev.port("vtau", 5, "ipin") }}
{{ dev.port("out", 6, "opin") }}
{%- set s = sizes %}
{{ dev.mos("nfet_01v8_lvt", "MTHR", 0, 0, s.pair_threshold.w, s.pair_threshold.l, s.pair_threshold.device, "vdd", "vthr", "s", "vss", s.pair_threshold.fingers|default(1), true) }}
{{ dev.mos("nfet_01v8_lvt", "MIN", 200, 0, s.pair_input.w, s.pair_input.l, s.pair_input.device, "nm", "vsyn", "s", "vss", s.pair_input.fingers|default(1), true) }}
{%- for index in range(s.trickle.units) %}
{{ dev.mos("nfet_01v8_lvt", "MK" ~ (index + 1), 0, 200 + 100 * index, s.trickle.w, s.trickle.l, s.trickle.device, "s" if index == 0 else "k" ~ index, "vw", "vss" if index == s.trickle.units - 1 else "k" ~ (index + 1), "vss", s.trickle.fingers|default(1), true) }}
{%- endfor %}
{{ dev.mos("nfet_01v8", "MGN", 400, 0, s.gate_n.w, s.gate_n.l, s.gate_n.device, "vsyn", "pre", "nm", "vss", s.gate_n.fingers|default(1), true) }}
{{ dev.mos("pfet_01v8", "MGP", 600, 0, s.gate_p.w, s.gate_p.l, s.gate_p.device, "vsyn", "preb", "nm", "vdd", s.gate_p.fingers|default(1), true) }}
{{ dev.mos("nfet_01v8", "MIVN", 800, 100, s.inverter_n.w, s.inverter_n.l, s.inverter_n.device, "preb", "pre", "vss", "vss", s.inverter_n.fingers|default(1), true) }}
{{ dev.mos("pfet_01v8", "MIVP", 800, -100, s.inverter_p.w, s.inverter_p.l, s.inverter_p.device, "preb", "pre", "vdd", "vdd", s.inverter_p.fingers|default(1), true) }}
{{ dev.mos("nfet_01v8_lvt", "MW", 200, 200, s.weight.w, s.weight.l, s.weight.device, "s", "vw", "n" ~ s.switch.units, "vss", s.weight.fingers|default(1), true) }}
{%- for index in range(s.switch.units) %}
{{ dev.mos("nfet_01v8", "MSW" ~ (s.switch.units - index), 200, 300 + 100 * index, s.switch.w, s.switch.l, s.switch.device, "n" ~ (s.switch.units - index), "pre", "vss" if index == s.switch.units - 1 else "n" ~ (s.switch.units - index - 1), "vss", s.switch.fingers|default(1), true) }}
{%- endfor %}
{{ dev.mos("pfet_01v8_hvt", "MTAU", 400, 300, s.tau.w, s.tau.l, s.tau.device, "vsyn", "vtau", "vdd", "vdd", s.tau.fingers|default(1), true) }}
{{ dev.mos("nfet_01v8_lvt", "MCAP", 600, 300, s.capacitor.w, s.capacitor.l, s.capacitor.device, "vss", "vsyn", "vss", "vss", s.capacitor.fingers|default(1), true) }}
{{ dev.mos("pfet_01v8_lvt", "MCAPP", 700, 300, s.capacitor_p.w, s.capacitor_p.l, s.capacitor_p.device, "vdd", "vsyn", "vdd", "vdd", s.capacitor_p.fingers|default(1), true) }}
{{ dev.mos("nfet_01v8_lvt", "MDEC", 900, 300, s.threshold_cap.w, s.threshold_cap.l, s.threshold_cap.device, "vss", "vthr", "vss", "vss", s.threshold_cap.fingers|default(1), true) }}
{{ dev.mos("pfet_01v8", "MOUT", 800, 300, s.output.w, s.output.l, s.output.device, "out", "vsyn", "vdd", "vdd", s.output.fingers|default(1), true) }}
