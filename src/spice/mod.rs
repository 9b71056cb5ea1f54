pub mod cache;
pub mod control;
pub mod deck;
pub mod filter;
pub mod includes;
pub mod measure;
pub mod raw;
pub mod runner;
