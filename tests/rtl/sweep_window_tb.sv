// ----------------------------------------------------------------------------
// sweep_window_tb.sv : pass maps from a file through sweep_window
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sweep_window_tb;

    localparam int MAX_CASES = 256;

    logic             clk;
    logic             rst_n;
    logic             clear;
    logic             step;
    logic [5:0]       code;
    logic [7:0]       pass;
    logic             busy;
    logic             found;
    logic             whole;
    logic [5:0]       low;
    logic [5:0]       high;
    logic [5:0]       centre;
    logic [2:0]       edge_pin;
    logic [5:0]       pin_low;
    logic [5:0]       pin_high;

    logic [7:0]       rows [MAX_CASES * 64];
    int               cases;
    string            path;

    sweep_window dut (.*);

    initial clk = 1'b0;
    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("maps=%s", path) || !$value$plusargs("cases=%d", cases)) begin
            $display("sweep_window_tb: +maps and +cases are required");
            $fatal(1);
        end
        $readmemh(path, rows);

        rst_n = 1'b0;
        clear = 1'b0;
        step  = 1'b0;
        edge_pin = '0;
        code  = '0;
        pass  = '0;
        repeat (2) @(posedge clk);
        rst_n <= 1'b1;

        // Steps 17 cycles apart, the fastest pace the pin ring allows and a
        // harder one than the sequencer's. pass changes after each step.
        for (int index = 0; index < cases; index++) begin
            @(posedge clk);
            clear <= 1'b1;
            @(posedge clk);
            clear <= 1'b0;
            for (int row = 0; row < 64; row++) begin
                step <= 1'b1;
                code <= 6'(row);
                pass <= rows[64 * index + row];
                @(posedge clk);
                step <= 1'b0;
                code <= 6'($urandom);
                pass <= 8'($urandom);
                repeat (16) @(posedge clk);
            end
            while (busy) @(posedge clk);
            $write("case %0d found %0d whole %0d low %0d high %0d centre %0d pins",
                   index, found, whole, low, high, centre);
            for (int pin = 0; pin < 8; pin++) begin
                edge_pin = 3'(pin);
                #1;
                $write(" %0d %0d", pin_low, pin_high);
            end
            $write("\n");
        end
        $display("sweep_window_tb done %0d", cases);
        $finish;
    end

endmodule
