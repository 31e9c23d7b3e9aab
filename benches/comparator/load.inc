* INPUT LOAD
* The comparator's schematic on its own supply, held with its clock gated, INN driven by an AC source at the
* level under test. The drawn wiring of INN is part of VINT's 200 fF, to which C_int is trimmed, so only the
* devices' load is left to measure.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcopy_p copy_p 0 1.0
vcopy_n copy_n 0 dc 1.0 ac 1
icopy_ib copy_ib 0 1u
xcopy copy_p copy_n 0 0 copy_out copy_ib vdda vddd 0 elb_comparator
