{%- import "devices.j2" as dev -%}
{{ dev.header("lif_membrane") }}
{{ dev.port("vmem", 0) }}
{{ dev.port("vss", 1) }}
{%- set c = sizes.membrane %}
{%- for i in range(c.units) %}
{{ dev.mos("nfet_01v8_lvt", "MC" ~ (i + 1), 160 * (i % c.columns), 200 * (i // c.columns), c.w, c.l, c.device, "vss", "vmem", "vss", "vss") }}
{%- endfor %}
