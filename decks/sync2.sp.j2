* ivsyncwindow timed-path deck: {{ cell }} {{ output }} into {{ cell }} {{ data }} at {{ corner.name }}, clock slew {{ '%g'|format(slew_ps) }} ps
.option klu
.option {{ options }}
.temp {{ corner.temp }}
.include "{{ card }}"
.include "{{ netlist }}"

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
{% for pin, level in side_inputs.items() %}V{{ pin }} {{ pin|lower }}_tie 0 {{ level }}
{% endfor %}
* clock: settle, pre-roll edge, capture of 1, capture of 0
VCLK clk 0 PWL({{ clock_pwl }})

* first-stage data moves only in the middle of the inactive clock phase
VD d1 0 PWL({{ data_pwl }})

X1 {{ first_ports }} {{ cell }}
X2 {{ second_ports }} {{ cell }}

* the run ends whole steps and a third past the last breakpoint, so a find at the last measure time stays in range
.tran {{ '%.4e'|format(step) }} {{ '%.15e'|format(end) }} uic

{% for arc in arcs -%}
* capture of {{ arc.value }}: d2 {{ arc.edge }}s
.measure tran arrival_{{ arc.edge }} trig v(clk) val={{ '%.6g'|format(arc.clock_level) }} {{ clock_edge }}=1 td={{ '%.6e'|format(arc.start) }} targ v(d2) val={{ '%.6g'|format(arc.level) }} {{ arc.edge }}=1 td={{ '%.6e'|format(arc.start) }}
.measure tran before_{{ arc.edge }} find v(d2) at={{ '%.6e'|format(arc.start) }}
.measure tran after_{{ arc.edge }} find v(d2) at={{ '%.6e'|format(arc.end) }}
{% endfor -%}
.end
