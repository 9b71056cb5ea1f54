pub mod benchmark;
pub mod cell;
pub mod check;
pub mod flow;
pub mod kit;
pub mod liberty;
pub mod pending;
pub mod spice;
