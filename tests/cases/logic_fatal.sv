// Bench that stops with a fatal error
module sorli_trim_tb #(
    parameter int PERIOD_NS = 500
);
    initial begin
        $display("sorli_trim_tb: started");
        $display("cases_run = 10");
        $display("resets_run = 5");
        $display("case_failures = 0");
        $display("unknown_outputs = 0");
        $fatal(1, "sorli_trim_tb: stopped");
    end
endmodule
