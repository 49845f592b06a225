// ----------------------------------------------------------------------------
// gc_seq_bind.sv -- cycle rules bound into every gc_seq instance
// ----------------------------------------------------------------------------

bind gc_seq gc_seq_rules rules (.sense(sense), .control(control));
