`timescale 1ns/1ps
module equivalence_tb;

  reg clk = 1'b{{ inactive }};
{% for name, width in inputs %}
  reg [{{ width - 1 }}:0] {{ name }} = {{ width }}'d{{ first[name] }};
{% endfor %}
  wire [{{ output_width - 1 }}:0] gold;
  wire [{{ output_width - 1 }}:0] mapped;
  reg  [{{ output_width - 1 }}:0] previous;

  {{ top }}_rtl reference (.clk(clk), {% for name, _ in inputs %}.{{ name }}({{ name }}), {% endfor %}.{{ output }}(gold));
  {{ top }} netlist (.clk(clk), {% for name, _ in inputs %}.{{ name }}({{ name }}), {% endfor %}.{{ output }}(mapped));

  integer compared = 0;
  integer mismatched = 0;
  integer unknown = 0;
  integer toggles = 0;

  task compare(input integer judged);
    begin
      if (judged) begin
        compared = compared + 1;
        if (^gold === 1'bx)
          unknown = unknown + 1;
        else if (gold !== mapped) begin
          mismatched = mismatched + 1;
          $display("mismatch at %0t: rtl %b, netlist %b", $time, gold, mapped);
        end
        if (compared > 1 && gold !== previous)
          toggles = toggles + 1;
        previous = gold;
      end
    end
  endtask

  initial begin
{% for cycle in cycles %}
    #{{ quarter }} clk = 1'b{{ active }};
    #{{ quarter * 3 // 2 }} compare({{ cycle.judged }});
    #{{ quarter // 2 }} clk = 1'b{{ inactive }};
    #{{ quarter }}{% for name, value in cycle.inputs %} {{ name }} = {{ value }};{% endfor %}

    #{{ quarter // 2 }} compare({{ cycle.judged }});
    #{{ quarter // 2 }};
{% endfor %}
    $display("equivalence compared %0d mismatched %0d unknown %0d toggles %0d", compared, mismatched, unknown, toggles);
    $finish;
  end

endmodule
