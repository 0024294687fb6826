`timescale 1ns / 1ps

module sequencer_tb;

    localparam logic [15:0] KEY = 16'hC5A3;
    localparam int STEP_CYCLES = 50;
    localparam real CLOCK_PERIOD = 20.0;
    localparam real RF_PERIOD = 10.0;
    localparam real IF_FREQUENCY = 10e6;
    localparam real WINDOW = 400.0;
    localparam int SAMPLES = 800;

    // {test_en, amp1, amp0, done}
    localparam logic [3:0] IDLE = 4'b0000;
    localparam logic [3:0] STEP1 = 4'b1010;
    localparam logic [3:0] STEP2 = 4'b1100;
    localparam logic [3:0] STEP3 = 4'b1110;
    localparam logic [3:0] DONE = 4'b0001;

    logic test_clk = 1'b0;
    logic rst_n;
    logic key_in = 1'b0;
    logic rfclk = 1'b0;
    logic test_en;
    logic amp1;
    logic amp0;
    logic done;
    logic [3:0] pins;
    real ipd = 0.0;
    real vdd = 1.2;
    real vif;

    int failures = 0;
    realtime last_edge = -1.0;
    logic entered = 1'b0;
    logic recording = 1'b0;
    logic [3:0] trace[$];
    logic [3:0] values[$];
    int lengths[$];
    real idle_amplitude;
    real window_amplitude;

    sequencer dut (
        .test_clk(test_clk),
        .rst_n(rst_n),
        .key_in(key_in),
        .test_en(test_en),
        .amp1(amp1),
        .amp0(amp0),
        .done(done)
    );

    susfmtia_model model (
        .ipd(ipd),
        .vdd(vdd),
        .rfclk(rfclk),
        .test_en(test_en),
        .amp0(amp0),
        .amp1(amp1),
        .vif(vif)
    );

    assign pins = {test_en, amp1, amp0, done};

    always #(RF_PERIOD / 2) rfclk = ~rfclk;

    always @(posedge test_clk) last_edge = $realtime;

    always @(posedge test_en) entered = 1'b1;

    // the pins drive the analog block, so they may move only on a clock edge or under reset
    always @(pins)
        if (rst_n === 1'b1 && $realtime != last_edge)
            fail($sformatf("outputs moved to %b between clock edges", pins));

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endfunction

    // one test clock period: the bit is set on the falling edge and taken on the rising edge
    task automatic tick(input logic bit_value);
        key_in = bit_value;
        #(CLOCK_PERIOD / 2) test_clk = 1'b1;
        #1 if (recording) trace.push_back(pins);
        #(CLOCK_PERIOD / 2 - 1) test_clk = 1'b0;
    endtask

    task automatic send(input logic [15:0] bits, input int count);
        for (int index = 15; index > 15 - count; index--) tick(bits[index]);
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) tick(1'b0);
    endtask

    // reset away from the clock edges, checked before any edge, then held over two edges
    task automatic reset_in(input string state);
        #3 rst_n = 1'b0;
        #1 if (pins !== IDLE) fail($sformatf("reset in %s left the outputs at %b", state, pins));
        repeat (2) tick(1'b1);
        if (pins !== IDLE) fail($sformatf("outputs at %b with reset held after %s", pins, state));
        #3 rst_n = 1'b1;
    endtask

    task automatic measure(output real amplitude);
        real samples[];
        samples = new[SAMPLES];
        foreach (samples[index]) begin
            samples[index] = vif;
            #(WINDOW / SAMPLES);
        end
        amplitude = tone::amplitude(samples, WINDOW / SAMPLES, IF_FREQUENCY);
    endtask

    task automatic wrong_key(input logic [15:0] bits);
        entered = 1'b0;
        send(bits, 16);
        idle(2);
        send(KEY, 16);
        idle(2);
        if (entered) fail($sformatf("the wrong key %h entered test mode", bits));
        reset_in("lockout");
    endtask

    // output states from the first key bit to done, and their lengths in cycles
    function automatic logic [3:0] expected(input int index);
        case (index)
            0: return IDLE;
            1: return STEP1;
            2: return STEP2;
            3: return STEP3;
            default: return DONE;
        endcase
    endfunction

    function automatic int expected_length(input int index);
        case (index)
            0: return 15;
            4: return 26;
            default: return STEP_CYCLES;
        endcase
    endfunction

    // from the key to done, recording the pins after every edge
    task automatic full_run();
        real amplitude[4];
        int length;

        trace.delete();
        values.delete();
        lengths.delete();
        recording = 1'b1;
        send(KEY, 16);
        for (int code = 1; code <= 3; code++) begin
            fork
                idle(STEP_CYCLES - 1);
                begin
                    #(STEP_CYCLES * CLOCK_PERIOD / 2 + 40) measure(window_amplitude);
                end
            join
            amplitude[code] = window_amplitude;
            idle(1);
        end
        fork
            idle(25);
            begin
                #50 measure(window_amplitude);
            end
        join
        amplitude[0] = window_amplitude;
        recording = 1'b0;

        for (int index = 0; index < trace.size(); index++) begin
            if (index == 0 || trace[index] !== trace[index - 1]) begin
                if (index > 0) lengths.push_back(length);
                values.push_back(trace[index]);
                length = 0;
            end
            length++;
        end
        lengths.push_back(length);
        if (values.size() != 5) begin
            fail($sformatf("%0d output states from the key to done, not 5", values.size()));
        end else begin
            for (int index = 0; index < 5; index++) begin
                if (values[index] !== expected(index))
                    fail($sformatf("output state %0d is %b, not %b", index, values[index], expected(index)));
                else if (lengths[index] != expected_length(index))
                    fail($sformatf("output state %b lasts %0d cycles, not %0d", values[index], lengths[index],
                                   expected_length(index)));
            end
        end

        foreach (amplitude[code])
            $display("IF amplitude with code %0d%0s: %.4f mV", code, code == 0 ? " after done" : "",
                     amplitude[code] * 1e3);
        $display("IF amplitude before test mode: %.4f mV", idle_amplitude * 1e3);
        if (amplitude[1] <= 0.0) begin
            fail("no IF tone in the first step");
        end else begin
            for (int code = 2; code <= 3; code++)
                if (amplitude[code] < 0.95 * code * amplitude[1] || amplitude[code] > 1.05 * code * amplitude[1])
                    fail($sformatf("IF amplitude with code %0d is %.3f times the first step's, not %0d", code,
                                   amplitude[code] / amplitude[1], code));
            if (amplitude[0] < 0.0 || amplitude[0] > 0.1 * amplitude[1])
                fail($sformatf("IF amplitude after done is %.4f mV", amplitude[0] * 1e3));
            if (idle_amplitude < 0.0 || idle_amplitude > 0.1 * amplitude[1])
                fail($sformatf("IF amplitude before test mode is %.4f mV", idle_amplitude * 1e3));
        end
    endtask

    task automatic reset_in_step(input int code);
        send(KEY, 16);
        if (pins !== STEP1) fail($sformatf("the key after a reset gave outputs %b", pins));
        idle((code - 1) * STEP_CYCLES + STEP_CYCLES / 2);
        reset_in($sformatf("step %0d", code));
    endtask

    initial begin
        rst_n = 1'b0;

        // power-up, then reset straight after its release
        #5 if (pins !== IDLE) fail($sformatf("outputs at %b at power-up", pins));
        idle(2);
        if (pins !== IDLE) fail($sformatf("outputs at %b with reset held from power-up", pins));
        #3 rst_n = 1'b1;
        reset_in("idle");

        // wrong keys, the first while the IF output is measured with test_en low
        fork
            wrong_key(KEY ^ 16'h8000);
            begin
                #100 measure(idle_amplitude);
            end
        join
        wrong_key(KEY ^ 16'h0001);
        wrong_key(KEY ^ 16'h0100);
        wrong_key(16'h0000);
        wrong_key(16'hFFFF);
        wrong_key(~KEY);

        // partial keys: the line goes idle, or the clock stops
        entered = 1'b0;
        send(KEY, 15);
        idle(20);
        if (entered) fail("15 bits of the key and an idle line entered test mode");
        reset_in("lockout");
        send(KEY, 15);
        #300 if (entered) fail("15 bits of the key entered test mode with the clock stopped");
        reset_in("keying");

        // a key interrupted by a reset, then finished
        entered = 1'b0;
        send(KEY, 8);
        reset_in("keying");
        send({KEY[7:0], 8'h00}, 8);
        idle(20);
        if (entered) fail("a key interrupted by a reset entered test mode");
        reset_in("lockout");

        // the right key after a reset in keying, through every step to done
        send(KEY, 12);
        reset_in("keying");
        full_run();
        reset_in("done");

        for (int code = 1; code <= 3; code++) reset_in_step(code);
        send(KEY, 16);
        if (pins !== STEP1) fail("the key after a reset in step 3 did not start test mode");
        reset_in("step 1");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #40000;
        $fatal(1, "the bench did not finish");
    end

endmodule
