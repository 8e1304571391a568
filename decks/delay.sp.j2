* ivsyncwindow delay deck: {{ cell }} {{ corner.name }}, {{ related }} slew {{ '%g'|format(slew_ps) }} ps, load {{ '%g'|format(load_ff) }} fF
.option klu
.option {{ options }}
.temp {{ corner.temp }}
.include "{{ card }}"
.include "{{ netlist }}"

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
{% for pin, level in side_inputs.items() %}V{{ pin }} {{ pin|lower }}_tie 0 {{ level }}
{% endfor %}
* clock: settle, then the edges of the arc's sequence
VCLK clk 0 PWL({{ clock_pwl }})

* data: its own changes
VD d 0 PWL({{ data_pwl }})

X0 {{ ports }} {{ cell }}
CLOAD out 0 {{ '%.6e'|format(load) }}

.tran {{ '%.4e'|format(step) }} {{ '%.15e'|format(end) }} uic

{% for arc in arcs -%}
* {{ arc.trigger }} {{ arc.trigger_edge }}s to store {{ arc.value }}: output {{ arc.output_edge }}s
.measure tran {{ arc.delay }} trig v({{ arc.trigger }}) val={{ '%.6g'|format(arc.trigger_level) }} {{ arc.trigger_edge }}=1 td={{ '%.6e'|format(arc.start) }} targ v(out) val={{ '%.6g'|format(arc.output_level) }} {{ arc.output_edge }}=1 td={{ '%.6e'|format(arc.start) }}
.measure tran {{ arc.transition }} trig v(out) val={{ '%.6g'|format(arc.slew_first) }} {{ arc.output_edge }}=1 td={{ '%.6e'|format(arc.start) }} targ v(out) val={{ '%.6g'|format(arc.slew_second) }} {{ arc.output_edge }}=1 td={{ '%.6e'|format(arc.start) }}
.measure tran before_{{ arc.delay }} find v(out) at={{ '%.6e'|format(arc.start) }}
.measure tran after_{{ arc.delay }} find v(out) at={{ '%.6e'|format(arc.window_end) }}
{% if settle -%}
.measure tran settle_{{ arc.delay }} when v(out)={{ '%.6g'|format(arc.settle_level) }} {{ arc.output_edge }}=1 td={{ '%.6e'|format(arc.start) }}
{% endif %}
{% endfor -%}
.end
