{#- device lines shared by the cell templates -#}
{% macro mos(name, d, g, s, b, device) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ device.model }} w={{ (device.w_um / device.units) | number }}u l={{ device.l_um | number }}u ng={{ device.ng // device.units }} m=1
{%- endmacro %}
{% macro units(name, d, g, s, b, device) -%}
{% for index in range(device.units) %}{{ mos(name ~ (index + 1), d, g, s, b, device) }}{{ "\n" if not loop.last }}{% endfor %}
{%- endmacro %}
{% macro dummy(name, tie, body, device) -%}
X{{ name }} {{ tie }} {{ tie }} {{ tie }} {{ body }} {{ device.model }} w={{ (device.w_um / device.ng) | number }}u l={{ device.l_um | number }}u ng=1 m=1
{%- endmacro %}
{% macro cmim(name, top, bottom, capacitor) -%}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ capacitor.w_um | number }}u l={{ capacitor.l_um | number }}u m=1
{%- endmacro %}
