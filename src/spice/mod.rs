pub mod edge;
pub mod ngspice;
pub mod run_folder;
pub mod spice_number;
pub mod template;
