pub mod measure;
pub mod runner;
pub mod template;
