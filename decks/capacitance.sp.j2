* ivsyncwindow capacitance deck: {{ cell }} {{ corner.name }}, clock ramps {{ '%g'|format(clock_slew_ps) }} ps, data ramps {{ '%g'|format(data_slew_ps) }} ps
.option klu
.option {{ options }}
.temp {{ corner.temp }}
.include "{{ card }}"
.include "{{ netlist }}"

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
{% for pin, level in side_inputs.items() %}V{{ pin }} {{ pin|lower }}_tie 0 {{ level }}
{% endfor %}
* clock: settle, pre-roll edge, held active, inactive edge, held inactive, active edge; data toggles in both holds
VCLK clk 0 PWL({{ clock_pwl }})
VD d 0 PWL({{ data_pwl }})

X0 {{ ports }} {{ cell }}
CLOAD out 0 {{ '%.6e'|format(load) }}

.tran {{ '%.4e'|format(step) }} {{ '%.15e'|format(end) }} uic

{% for event in events -%}
* {{ event.source }} {{ event.direction }}s{{ ', ' ~ event.state|replace('_', ' ') if event.state else '' }}
.measure tran q_{{ event.name }} integ i({{ event.source }}) from={{ '%.6e'|format(event.start) }} to={{ '%.6e'|format(event.end) }}
.measure tran tail_{{ event.name }} integ i({{ event.source }}) from={{ '%.6e'|format(event.tail) }} to={{ '%.6e'|format(event.end) }}
.measure tran before_{{ event.name }} find i({{ event.source }}) at={{ '%.6e'|format(event.start) }}
.measure tran after_{{ event.name }} find i({{ event.source }}) at={{ '%.6e'|format(event.end) }}
{% endfor -%}
.measure tran out_lowest min v(out) from={{ '%.6e'|format(quiet_from) }} to={{ '%.6e'|format(quiet_to) }}
.measure tran out_highest max v(out) from={{ '%.6e'|format(quiet_from) }} to={{ '%.6e'|format(quiet_to) }}
.end
