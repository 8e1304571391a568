* ivsyncwindow separation deck: {{ cell }} {{ corner.name }} {{ edge }} data, {{ instances|length }} instances
.option klu
.option {{ options }}
.temp {{ corner.temp }}
.include "{{ card }}"
.include "{{ netlist }}"

VDD vdd 0 {{ corner.vdd }}
VSS vss 0 0
{% for pin, level in side_inputs.items() %}V{{ pin }} {{ pin|lower }}_tie 0 {{ level }}
{% endfor %}
* clock: settle, pre-roll edge, then the measured edge
VCLK clk 0 PWL({{ clock_pwl }})

{% for inst in instances %}
* instance {{ loop.index0 }}: separation {{ '%.6e'|format(inst.separation) }} s
B_D{{ loop.index0 }} d{{ loop.index0 }} 0 V = {{ corner.vdd }}*0.5*(1{{ '+' if edge == 'rise' else '-' }}tanh((time-{{ '%.15e'|format(inst.data_mid) }})/{{ '%.6e'|format(tanh_scale) }}))
X{{ loop.index0 }} {{ inst.ports }} {{ cell }}
C{{ loop.index0 }} q{{ loop.index0 }} 0 {{ '%.6e'|format(load) }}
{% endfor %}

* the run ends whole steps and a third past the last breakpoint, so a find at the stop time stays in range
.tran {{ '%.4e'|format(step) }} {{ '%.15e'|format(end) }} uic

{% for inst in instances %}
.measure tran final{{ loop.index0 }} find v(q{{ loop.index0 }}) at={{ '%.6e'|format(stop) }}
.measure tran latch{{ loop.index0 }} find par('v(x{{ loop.index0 }}.{{ master[0] }})-v(x{{ loop.index0 }}.{{ master[1] }})') at={{ '%.6e'|format(stop) }}
.measure tran tout{{ loop.index0 }} when v(q{{ loop.index0 }})={{ corner.vdd * 0.5 }} cross=LAST
.measure tran tfirst{{ loop.index0 }} when v(q{{ loop.index0 }})={{ corner.vdd * 0.5 }} cross=1 td={{ '%.6e'|format(clock_start) }}
.measure tran tlatchp{{ loop.index0 }} when par('v(x{{ loop.index0 }}.{{ master[0] }})-v(x{{ loop.index0 }}.{{ master[1] }})')={{ corner.vdd * 0.5 }} cross=LAST
.measure tran tlatchn{{ loop.index0 }} when par('v(x{{ loop.index0 }}.{{ master[0] }})-v(x{{ loop.index0 }}.{{ master[1] }})')={{ -corner.vdd * 0.5 }} cross=LAST
{% endfor %}
.end
