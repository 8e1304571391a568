* D's charge with the master (the latch) closed on 0, open, and closed on 1: the test's own deck,
* written apart from the characteriser's capacitance deck. {{ cell }} at {{ corner.name }}.
.option klu
.temp {{ corner.temp }}
.include "{{ card }}"
.include "{{ netlist }}"

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
{% for pin, level in ties.items() %}V{{ pin }} {{ pin|lower }}_tie 0 {{ level }}
{% endfor %}
VCLK clk 0 PWL({{ clock_pwl }})
VD d 0 PWL({{ data_pwl }})

X0 {{ ports }} {{ cell }}
CLOAD out 0 {{ '%.6e'|format(load) }}

.tran {{ '%.4e'|format(step) }} {{ '%.6e'|format(stop) }} uic

{% for window in windows -%}
.measure tran q_{{ window.name }} integ i(vd) from={{ '%.6e'|format(window.start) }} to={{ '%.6e'|format(window.end) }}
.measure tran late_{{ window.name }} integ i(vd) from={{ '%.6e'|format(window.late) }} to={{ '%.6e'|format(window.end) }}
.measure tran i0_{{ window.name }} find i(vd) at={{ '%.6e'|format(window.start) }}
.measure tran i1_{{ window.name }} find i(vd) at={{ '%.6e'|format(window.end) }}
{% endfor -%}
.end
