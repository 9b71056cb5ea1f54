pub mod header;
pub mod reader;
pub mod table;
pub mod writer;
