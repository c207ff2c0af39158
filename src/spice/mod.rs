// ============================================================================
// mod.rs    ngspice in process: FFI, engine, workers and waveforms
// ============================================================================

pub mod engine;
pub mod ffi;
pub mod pool;
pub mod wave;
