// model excerpt with the trim parameters
module channel(OUTP, OUTN);
    inout OUTP, OUTN;
    electrical OUTP, OUTN;
    parameter real offset = 0.0;                        // V
    parameter real trim_step = 0.52e-3 from (0:inf);    // V per code
    parameter real half_step = -0.26e-3;                // V
    parameter real gain0 = 2000 from (1:inf);
    real code;
    analog begin
        code = 0.0;
    end
endmodule
