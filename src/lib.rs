pub mod compare;
pub mod files;
pub mod inputs;
pub mod layout;
pub mod netlist;
pub mod sizing;
pub mod solver;
