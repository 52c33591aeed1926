{%- import "devices.j2" as dev -%}
{{ dev.header("lif_mirror") }}
{{ dev.port("iin", 0) }}
{{ dev.port("vmem", 1) }}
{{ dev.port("vss", 2) }}
{%- set m = sizes.mirror %}
{%- for i in range(m.units) %}
{{ dev.mos("nfet_01v8_lvt", "MA" ~ (i + 1), 160 * i, 0, m.w, m.l, m.device, "iin", "iin", "vss", "vss") }}
{{ dev.mos("nfet_01v8_lvt", "MB" ~ (i + 1), 160 * i, 200, m.w, m.l, m.device, "vmem", "iin", "vss", "vss") }}
{%- endfor %}
{%- for i in range(m.dummies) %}
{{ dev.mos("nfet_01v8_lvt", "MD" ~ (i + 1), 160 * i, 400, m.w, m.l, m.device, "vss", "vss", "vss", "vss") }}
{%- endfor %}
