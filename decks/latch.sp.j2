* ivsyncwindow latch deck: {{ cell }} {{ corner.name }}, data at {{ data_level }} V, offset {{ '%.15e'|format(offset) }} V
.option klu
.option {{ options }}
.temp {{ corner.temp }}
.include "{{ card }}"
.include "{{ netlist }}"

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
{% for pin, level in side_inputs.items() %}V{{ pin }} {{ pin|lower }}_tie 0 {{ level }}
{% endfor %}
VD d 0 {{ data_level }}

* clock: settle, one edge to the latching level, then held there
VCLK clk 0 PWL({{ clock_pwl }})

X0 {{ ports }} {{ cell }}
C0 q 0 {{ '%.6e'|format(load) }}

* the master's storage nets are joined through the offset source until the switch opens at the release time
VRELEASE release 0 PWL(0 1 {{ '%.15e'|format(release) }} 1 {{ '%.15e'|format(release + opening) }} 0)
VOFFSET {{ storage[0] }} joint DC {{ '%.15e'|format(offset) }}
SJOIN joint {{ storage[1] }} release 0 latchswitch
.model latchswitch sw vt=0.5 vh=0 ron={{ '%g'|format(switch_on) }} roff={{ '%g'|format(switch_off) }}

* ngspice takes at most 99 par() calls a deck, so the difference is one B-source that every measure reads
BDIFF storagediff 0 V = v({{ storage[0] }})-v({{ storage[1] }})

.tran {{ '%.4e'|format(step) }} {{ '%.15e'|format(end) }} uic

.measure tran final find v(storagediff) at={{ '%.6e'|format(stop) }}
{% for time in grid %}.measure tran grid{{ loop.index0 }} find v(storagediff) at={{ '%.15e'|format(time) }}
{% endfor %}
{% for node in probes %}.measure tran probe{{ loop.index0 }} find v({{ node }}) at={{ '%.15e'|format(release) }}
{% endfor %}
.end
