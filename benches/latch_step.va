// latch_step, edge_step: bench elements that bound ngspice's time step while a latch decides
// Neither draws current. PSP through OSDI limits no voltage between Newton iterations, so an
// attempt whose step spans a regeneration can diverge; a step below the regeneration's time
// constant converges (design notes, integrator stops). latch_step watches a latch's two nodes and
// bounds the next step to tstep while one has left the rail and the two are not yet dec*vdd
// apart. edge_step watches one node and bounds the step while it lies inside the rails' band, so
// that an edge that triggers a latch is crossed in short steps too.
`include "disciplines.vams"

module latch_step(a, b);
    inout a, b;
    electrical a, b;

    parameter real vdd = 1.2 from (0:inf);
    parameter real tstep = 50e-12 from (0:inf);
    // a node below act*vdd: the latch has started to evaluate
    parameter real act = 0.983 from (0:1);
    // apart by dec*vdd: decided, the rest is a slow settle
    parameter real dec = 0.75 from (0:1);

    analog begin
        if (min(V(a), V(b)) < act * vdd && abs(V(a) - V(b)) < dec * vdd)
            $bound_step(tstep);
    end
endmodule

module edge_step(a);
    inout a;
    electrical a;

    parameter real vdd = 1.2 from (0:inf);
    parameter real tstep = 50e-12 from (0:inf);
    // the band, as fractions of vdd
    parameter real lo = 0.03 from (0:1);
    parameter real hi = 0.97 from (0:1);

    analog begin
        if (V(a) > lo * vdd && V(a) < hi * vdd)
            $bound_step(tstep);
    end
endmodule
