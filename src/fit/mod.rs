// ============================================================================
// mod.rs    the fit step: devices, domain, benches, fit, reports and misses
// ============================================================================

pub mod bench;
pub mod characterise;
pub mod devices;
pub mod domain;
pub mod effort;
pub mod forms;
pub mod hand;
pub mod io;
pub mod misses;
pub mod prepare;
pub mod report;
