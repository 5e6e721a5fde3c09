pub mod reader;
pub mod table;
pub mod writer;
