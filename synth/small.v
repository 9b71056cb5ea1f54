// A 4-bit adder with carry in and out beside four 2:1 multiplexers on one select.
module small (
  input  [3:0] a,
  input  [3:0] b,
  input        carry_in,
  input  [3:0] d0,
  input  [3:0] d1,
  input        select,
  output [3:0] sum,
  output       carry_out,
  output [3:0] y
);

  assign {carry_out, sum} = a + b + carry_in;
  assign y = select ? d1 : d0;

endmodule
