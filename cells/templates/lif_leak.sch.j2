{%- import "devices.j2" as dev -%}
{{ dev.header("lif_leak") }}
{{ dev.port("vdd", 0) }}
{{ dev.port("vlk", 1) }}
{{ dev.port("vmem", 2) }}
{%- set k = sizes.leak %}
{{ dev.mos("pfet_01v8_lvt", "ML", 0, 0, k.w, k.l, k.device, "vmem", "vlk", "vdd", "vdd") }}
