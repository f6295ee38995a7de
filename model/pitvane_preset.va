// ------------------------------------------------------------------------------
// pitvane_preset.va    fitted preset of the control voltage
// ------------------------------------------------------------------------------

`include "disciplines.vams"

// The preset's divider and switch as a Thevenin source, on while PRESET is high
module pitvane_preset(preset, vctrl, vdd, vss);
    inout preset, vctrl, vdd, vss;
    electrical preset, vctrl, vdd, vss;

    parameter real ratio = 0.486 from (0:1);
    parameter real r     = 450   from (0:inf);
    parameter real roff  = 1e12  from (0:inf);

    real on;

    analog begin
        on = V(preset, vss) > V(vdd, vss) / 2 ? 1 : 0;
        I(vctrl, vss) <+ V(vctrl, vss) / roff + on * (V(vctrl, vss) - ratio * V(vdd, vss)) / r;
    end
endmodule
