pub mod cell;
pub mod kit;
pub mod liberty;
pub mod spice;
pub mod flow;
pub mod pending;
pub mod check;
