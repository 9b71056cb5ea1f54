pub mod header;
pub mod reader;
pub mod sigma;
pub mod table;
pub mod writer;
