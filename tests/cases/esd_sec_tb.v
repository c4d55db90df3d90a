// Drives pad and gate of isr_esd_sec in turn and prints what the other side reads.
module esd_sec_tb;
    reg pad_level, gate_level, pad_driven, gate_driven;
    wire pad, gate;

    assign pad = pad_driven ? pad_level : 1'bz;
    assign gate = gate_driven ? gate_level : 1'bz;
    isr_esd_sec dut (.pad(pad), .gate(gate), .vdd33(), .iovss());

    initial begin
        pad_driven = 1; gate_driven = 0;
        pad_level = 0; #1 $display("gate=%b", gate);
        pad_level = 1; #1 $display("gate=%b", gate);
        pad_driven = 0; #1 $display("gate=%b", gate);
        gate_driven = 1; gate_level = 0; #1 $display("pad=%b", pad);
        gate_level = 1; #1 $display("pad=%b", pad);
        $finish;
    end
endmodule
