* core_settle.sp  line steps on the core, rest of the macro as schematic
.include cells/kb_ref.spice
.include cells/kb_trim.spice
.include cells/kb_mirror.spice
.include benches/settle.sp
