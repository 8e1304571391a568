* ivsyncwindow secant deck: {{ cell }} {{ corner.name }} {{ edge }} data, separation {{ '%.6e'|format(separation) }} s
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

* ngspice keeps 11 significant digits of a number in a B-source expression, which places an edge
* near 1 ns to 1e-20 s only, so the edge time is given as whole picoseconds plus the remainder
B_D0 d0 0 V = {{ corner.vdd }}*0.5*(1{{ '+' if edge == 'rise' else '-' }}tanh((time-{{ data_ps }}e-12-{{ '%.15e'|format(data_rest) }})/{{ '%.6e'|format(tanh_scale) }}))
X0 {{ ports }} {{ cell }}
C0 q0 0 {{ '%.6e'|format(load) }}

* ngspice takes at most 99 par() calls a deck, so the differential reads go through one B-source
BDIFF masterdiff 0 V = v(x0.{{ master[0] }})-v(x0.{{ master[1] }})

* the run ends whole steps and a third past the last breakpoint, so a find at the stop time stays in range
.tran {{ '%.4e'|format(step) }} {{ '%.15e'|format(end) }} uic

.measure tran final0 find v(q0) at={{ '%.6e'|format(stop) }}
.measure tran latch0 find par('v(x0.{{ master[0] }})-v(x0.{{ master[1] }})') at={{ '%.6e'|format(stop) }}
.measure tran tout0 when v(q0)={{ corner.vdd * 0.5 }} cross=LAST
.measure tran tfirst0 when v(q0)={{ corner.vdd * 0.5 }} cross=1 td={{ '%.6e'|format(clock_start) }}
.measure tran tlatchp0 when par('v(x0.{{ master[0] }})-v(x0.{{ master[1] }})')={{ corner.vdd * 0.5 }} cross=LAST
.measure tran tlatchn0 when par('v(x0.{{ master[0] }})-v(x0.{{ master[1] }})')={{ -corner.vdd * 0.5 }} cross=LAST
{% for time in reads %}.measure tran diff_{{ loop.index0 }} find v(masterdiff) at={{ '%.15e'|format(time) }}
{% endfor %}.end
