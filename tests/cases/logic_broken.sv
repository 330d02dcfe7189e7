// Bench that does not compile
module sorli_trim_tb #(
    parameter int PERIOD_NS = 500
);
    initial undeclared = 1'b1;
endmodule
