{%- import "devices.j2" as dev -%}
{{ dev.header("lif_leak") }}
{{ dev.port("vdd", 0) }}
{{ dev.port("vlk", 1) }}
{{ dev.port("vmem", 2) }}
{%- set k = sizes.leak %}
{%- for i in range(k.units) %}
{%- set source = "vdd" if i == 0 else "n" ~ i %}
{%- set drain = "vmem" if i == k.units - 1 else "n" ~ (i + 1) %}
{{ dev.mos("pfet_01v8_lvt", "ML" ~ (i + 1), 160 * i, 0, k.w, k.l, k.device, drain, "vlk", source, "vdd") }}
{%- endfor %}
