pub mod bench;
pub mod between;
pub mod capacitance;
pub mod cell;
pub mod cells;
pub mod check;
pub mod constraints;
pub mod flow;
pub mod grid;
pub mod job;
pub mod leakage;
pub mod load_search;
pub mod power;
pub mod second;
pub mod stimulus;
#[cfg(test)]
pub(crate) mod testing;
pub mod timing;
pub mod toggling;

pub use cell::{Characterised, StepUsage};
pub use job::{ramp_factor, threshold_params, Solver};
