Design notes
============

Each note records one failure met while the first cut of the macro was built, with its
cause and its fix. The figures in the notes come from single runs of one bench at the
corner they name (``signoff sim`` or a plain ngspice deck while designing), not from the CI
sign-off run, unless a note names that run. The CI figures are in the README.

.. toctree::

   sense_amp_stack_order
   sense_amp_offset
   time_step
   bench_cpu_time
   read_disturb
   trim_switch
   wordline_lead
   replica_start
   start_states
   operating_point_start
   low_common_mode
   wordline_settle
   sense_after_close
   trim_step_spread
   layout_first_drc
   layout_wire_load
   replica_retune
   slow_corner_read
   read_energy
   crossings
   read_samples
   bitline_floor
   clock_times
   sequencer_energy
   offset_sweep
   model
   trim_and_march
   sense_timing
   layout_symmetry
