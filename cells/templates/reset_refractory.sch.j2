{%- import "devices.j2" as dev -%}
{{ dev.header("reset_refractory") }}
{{ dev.port("vdd", 0) }}
{{ dev.port("vss", 1) }}
{{ dev.port("vmem", 2) }}
{{ dev.port("vrf", 3) }}
{{ dev.port("spike", 4) }}
{{ dev.port("rn", 5) }}
{%- set s = sizes %}
{{ dev.mos(s.reset.device, "MR", 0, 0, s.reset.w, s.reset.l, s.reset.device, "vmem", "rn", "vdd", "vdd") }}
{{ dev.mos("pfet_01v8_lvt", "MRF", 200, 0, s.refractory_source.w, s.refractory_source.l, s.refractory_source.device, "rn", "vrf", "vdd", "vdd") }}
{{ dev.mos("nfet_01v8_lvt", "MSET", 200, 200, s.refractory_set.w, s.refractory_set.l, s.refractory_set.device, "rn", "spike", "vss", "vss") }}
{#- a pfet capacitor sits on vdd, where its channel stays inverted while rn is low #}
{%- if s.refractory_cap.device.startswith("pfet") %}
{{ dev.mos(s.refractory_cap.device, "MCR", 400, 0, s.refractory_cap.w, s.refractory_cap.l, s.refractory_cap.device, "vdd", "rn", "vdd", "vdd") }}
{%- else %}
{{ dev.mos(s.refractory_cap.device, "MCR", 400, 200, s.refractory_cap.w, s.refractory_cap.l, s.refractory_cap.device, "vss", "rn", "vss", "vss") }}
{%- endif %}
