pub mod kit;
pub mod lookup;
pub mod spec;
pub mod tables;
