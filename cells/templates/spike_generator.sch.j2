{%- import "devices.j2" as dev -%}
{{ dev.header("spike_generator") }}
{{ dev.port("vdd", 0) }}
{{ dev.port("vss", 1) }}
{{ dev.port("vmem", 2) }}
{{ dev.port("vsp", 3) }}
{{ dev.port("rn", 4) }}
{{ dev.port("spike", 5) }}
{%- set s = sizes %}
{{ dev.mos("pfet_01v8_lvt", "MS", 0, 0, s.starve.w, s.starve.l, s.starve.device, "ns", "vsp", "vdd", "vdd") }}
{{ dev.mos("pfet_01v8_lvt", "MP1", 0, 200, s.spike_input_p.w, s.spike_input_p.l, s.spike_input_p.device, "a", "vmem", "ns", "vdd") }}
{{ dev.mos("nfet_01v8_lvt", "MN1", 0, 400, s.spike_input_n.w, s.spike_input_n.l, s.spike_input_n.device, "a", "vmem", "vss", "vss") }}
{{ dev.mos("nfet_01v8_lvt", "MF", 200, 200, s.feedback.w, s.feedback.l, s.feedback.device, "vmem", "a", "nf", "vss") }}
{{ dev.mos("nfet_01v8_lvt", "MG", 200, 400, s.gating.w, s.gating.l, s.gating.device, "nf", "rn", "vss", "vss") }}
{{ dev.mos("pfet_01v8_lvt", "MP2", 400, 200, s.buffer_p.w, s.buffer_p.l, s.buffer_p.device, "b", "a", "vdd", "vdd") }}
{{ dev.mos("nfet_01v8_lvt", "MN2", 400, 400, s.buffer_n.w, s.buffer_n.l, s.buffer_n.device, "b", "a", "vss", "vss") }}
{{ dev.mos("pfet_01v8_lvt", "MP3", 600, 200, s.driver_p.w, s.driver_p.l, s.driver_p.device, "spike", "b", "vdd", "vdd") }}
{{ dev.mos("nfet_01v8_lvt", "MN3", 600, 400, s.driver_n.w, s.driver_n.l, s.driver_n.device, "spike", "b", "vss", "vss") }}
