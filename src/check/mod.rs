// ============================================================================
// mod.rs    the check: chained decks, sta, mapping, histograms, crosscheck
// ============================================================================

pub mod adder;
pub mod benchmark;
pub mod chain;
pub mod crosscheck;
pub mod floor;
pub mod gate;
pub mod histogram;
pub mod mapping;
pub mod paths;
pub mod sizing;
pub mod sta;
pub mod study;
